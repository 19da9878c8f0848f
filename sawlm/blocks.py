"""Block simulations of the driver at one corner, the behavioural model's fits, and the model on the bench board."""

import math
import os
import re
from pathlib import Path

import numpy as np

from . import eye, trim
from . import model as fit
from .bench import bits, code_pins, run_deck, top_level

ROOT = Path(__file__).resolve().parent.parent
GRID = (0, 4, 7)
MID = 4
# input sweep about the termination's own bias, 1.3 times the outer levels at in
IN_RANGE = 0.2
IN_STEP = 0.01
HOLD = 0.5e-9
HOLD_STEP = "50p"
LEVELS = 9
OUT_RANGE = 0.25
PGA_STEPS = 11
PGA_LEVELS = 15
# offset of the PGA's input DC from its reference, either way, for the NMOS gates' share
PGA_SHIFT = 0.015
CMFB_RANGE = 0.1
CMFB_SPREAD = 0.01
SPOT = 2e9
# the reference of the signal path, for blocks simulated alone
BIAS = "xbias vbn vbp vdd 0 sawlm_bias"
BLOCKS = ("bias", "term", "sigbuf", "pdbuf", "pga", "cmfb")
RESPONSE_TOP = 16e9
# SIGBUF's couplings and boost are read from 100 kHz, where its gain is a fifteenth of mid-band, to 100 MHz
COUPLING_BAND = (1e5, 1e8)


class Fitter:
    """Block simulations of the driver at one corner, and the model parameters fitted to them."""

    def __init__(self, folder, header, netlist, prefix="fit_"):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.prefix = prefix
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.parameters = {}
        self.figures = {}
        self.runs = 0

    def deck(self, name, body, control):
        self.runs += 1
        lines = [f"sawlm model fit {name}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                 "vdd vdd 0 dc {vdd}"] + body + [".control", "set wr_vecnames"] + control + [".endc", ".end"]
        return run_deck(self.folder, self.prefix + name, lines)

    def read(self, name, count):
        return fit.read_record(self.folder / f"{self.prefix}{name}.dat", count)

    @staticmethod
    def code_sources(term, alpha, beta, pga):
        return [f"v{pin} {pin} 0 dc {'{vdd}' if bit else 0}" for pin, bit in code_pins(term, alpha, beta, pga)]

    @staticmethod
    def code_alters(name, code, count):
        return [f"alter v{name}{index} dc = {'$&vsupply' if bit else 0}"
                for index, bit in zip(reversed(range(count)), bits(code, count))]

    @staticmethod
    def staircase(centre, levels):
        """(order, PWL points, stop) of quasi-static holds at `levels`, from a settled start at `centre`."""
        order = fit.staircase(len(levels))
        points = [(0.0, centre)]
        for index, level in enumerate(order):
            edge = HOLD + index * HOLD
            points += [(edge, points[-1][1]), (edge + 40e-12, levels[level])]
        stop = HOLD + len(order) * HOLD
        points.append((stop, points[-1][1]))
        return order, " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points), stop

    def chain(self):
        """The core with in and out held: termination, SIGBUF and small-signal responses.

        SIGBUF's driver gates are coupled, and the termination's power-up charger watches a
        low-passed copy of in, so both are read from quasi-static holds about the idle point
        that a DC sweep first finds.
        """
        core = ["xcore in out term2 term1 term0 alpha2 alpha1 alpha0 beta2 beta1 beta0 pga3 pga2 pga1 pga0 vdd 0 sawlm_core",
                ".csparam vsupply={vdd}", "vout out 0 dc {vdd/2} ac 0"]
        body = [top_level()] + self.code_sources(MID, MID, MID, 15) + core
        low, high = self.vdd / 2 - 0.35, self.vdd / 2 + 0.35
        control = [f"dc vin {low:.4f} {high:.4f} {IN_STEP}", f"wrdata {self.prefix}term_dc.dat i(vin)"]
        self.deck("idle", body + ["vin in 0 dc {vdd/2}"], control)
        volts, values = self.read("term_dc", 1)
        in_ref = fit.crossing(volts, -values[0], 0.0, "termination current")
        self.parameters["in_ref_v"] = in_ref
        self.parameters["in_range_v"] = IN_RANGE

        order, source, stop = self.staircase(in_ref, in_ref + np.linspace(-IN_RANGE, IN_RANGE, LEVELS))
        control = []
        for code in range(8):
            control += self.code_alters("term", code, 3)
            control += [f"tran {HOLD_STEP} {stop:.6g}",
                        f"wrdata {self.prefix}term{code}.dat v(in) i(vin) v(xcore.n1) i(vdd) i(vout)"]
        control += self.code_alters("term", MID, 3)
        control += ["ac dec 40 10k 40g",
                    "let sig_real = real(v(xcore.n1) / v(in))", "let sig_imag = imag(v(xcore.n1) / v(in))",
                    "let pd_real = real(v(xcore.n2) / v(xcore.n1))", "let pd_imag = imag(v(xcore.n2) / v(xcore.n1))",
                    "let in_susceptance = imag(-i(vin) / v(in))",
                    f"wrdata {self.prefix}ac_chain.dat sig_real sig_imag pd_real pd_imag in_susceptance",
                    "let gn_real = real(v(xcore.xsigbuf.gn) / v(in))", "let gn_imag = imag(v(xcore.xsigbuf.gn) / v(in))",
                    "let gp_real = real(v(xcore.xsigbuf.gp) / v(in))", "let gp_imag = imag(v(xcore.xsigbuf.gp) / v(in))",
                    f"wrdata {self.prefix}ac_gates.dat gn_real gn_imag gp_real gp_imag",
                    "alter vin ac = 0", "alter vout ac = 1",
                    "ac dec 10 1g 4g",
                    "let out_susceptance = imag(-i(vout) / v(out))",
                    f"wrdata {self.prefix}ac_out.dat out_susceptance"]
        self.deck("chain", body + [f"vin in 0 dc {in_ref:.6f} ac 1 pwl({source})"], control)
        # SIGBUF's low frequencies: its driver gates' coupling, read at the gates, and the rise of
        # its gain as the load PMOS's coupled gate lets go, read from the rest of its response
        freq, values = self.read("ac_gates", 4)
        low_band = (freq >= COUPLING_BAND[0]) & (freq <= COUPLING_BAND[1])
        gate_taus = []
        for gate, response in (("n", values[0] + 1j * values[1]), ("p", values[2] + 1j * values[3])):
            gate_tau, _, error = fit.coupling(freq[low_band], response[low_band], f"SIGBUF driver gate {gate}")
            gate_taus.append(gate_tau)
            self.figures[f"sigbuf_gate_{gate}_fit_error_pct"] = 100 * error
        sig_tau = float(np.mean(gate_taus))
        self.parameters["sigbuf_coupling_tau_s"] = sig_tau
        freq, values = self.read("ac_chain", 5)
        sig_high_pass = high_pass(freq, sig_tau)
        _, sig_boost, sig_boost_tau, error = fit.boost(
            freq[low_band], (values[0] + 1j * values[1])[low_band] / sig_high_pass[low_band], "SIGBUF boost")
        self.parameters.update(sigbuf_boost=sig_boost, sigbuf_boost_tau_s=sig_boost_tau)
        self.figures.update(sigbuf_coupling_tau_ns=sig_tau * 1e9, sigbuf_boost=sig_boost,
                            sigbuf_boost_tau_ns=sig_boost_tau * 1e9, sigbuf_boost_fit_error_pct=100 * error)
        sig_low = sig_high_pass * (1 + sig_boost / (1 + 2j * math.pi * freq * sig_boost_tau))

        # termination: current into in, bit-linear in the code
        holds = {}
        for code in range(8):
            time, values = self.read(f"term{code}", 5)
            holds[code] = (time, values)
            x, current = fit.hold_points(time, values[0], -values[1], HOLD, HOLD, order)
            fit.polynomial(x - in_ref, current, 3, f"termination at code {code}", slope=1)
        rows, currents = [], []
        for code, (time, values) in holds.items():
            x, current = fit.hold_points(time, values[0], -values[1], HOLD, HOLD, order)
            flags = [1.0] + [float(bit) for bit in reversed(bits(code, 3))]
            for value, amps in zip(x - in_ref, current):
                rows.append([flag * value ** power for power in range(4) for flag in flags])
                currents.append(amps)
        solution, *_ = np.linalg.lstsq(np.array(rows), np.array(currents), rcond=None)
        error = float(np.max(np.abs(np.array(rows) @ solution - np.array(currents))))
        units = ["a", "a_v", "a_v2", "a_v3"]
        for power in range(4):
            for part, prefix in enumerate(("term", "term_bit0", "term_bit1", "term_bit2")):
                self.parameters[f"{prefix}_c{power}_{units[power]}"] = float(solution[4 * power + part])
        self.figures["term_fit_error_ua"] = error * 1e6

        # SIGBUF static transfer against the swing that its coupled gates see, with the boost's
        # share of each hold taken out of n1: the inverse of 1 + boost / (1 + s tau) is
        # 1 - boost / (1 + boost) / (1 + s tau / (1 + boost))
        time, values = holds[MID]
        swing = values[0] - fit.low_pass(time, values[0], sig_tau)
        n1 = values[2] - float(np.mean(values[2][time < HOLD]))
        fast = values[2] - sig_boost / (1 + sig_boost) * fit.low_pass(time, n1, sig_boost_tau / (1 + sig_boost))
        x, y = fit.hold_points(time, swing, fast, HOLD, HOLD, order)
        coefficients = fit.polynomial(x, y, 5, "SIGBUF transfer", slope=-1)
        for power, unit in enumerate(("v", "v_v", "1_v", "1_v2", "1_v3", "1_v4")):
            self.parameters[f"sigbuf_c{power}_{unit}"] = float(coefficients[power])
        self.sigbuf_transfer = coefficients
        self.figures["sigbuf_gain"] = float(coefficients[1])
        self.figures["sigbuf_fit_error_mv"] = fit.polynomial_error(x, y, coefficients) * 1e3
        supply = float(np.mean(-values[3][time < HOLD]))
        pga_idle = float(np.mean(values[4][time < HOLD]))

        # responses, the coupling high-pass and the pin capacitances
        freq, values = self.read("ac_chain", 5)
        sig_response = values[0] + 1j * values[1]
        pd_response = values[2] + 1j * values[3]
        _, sig_pole = fit.corners(freq, np.abs(sig_response), "SIGBUF response", 1e8)
        coupling, pd_pole = fit.corners(freq, np.abs(pd_response), "PDBUF response", 1e8)
        if coupling is None:
            raise fit.FitError("PDBUF response shows no coupling high-pass above 10 kHz")
        self.parameters["coupling_tau_s"] = fit.tau(coupling)
        self.pdbuf_ac_gain = float(np.interp(2e8, freq, values[2]))
        for stage, response, low in (("sigbuf", sig_response / sig_low, 1e8), ("pdbuf", pd_response, 2e8)):
            band = (freq >= low) & (freq <= RESPONSE_TOP)
            _, zero, total, product, error = fit.second_order(freq[band], response[band], f"{stage} response")
            self.parameters.update({f"{stage}_zero_s": zero, f"{stage}_pole_sum_s": total,
                                    f"{stage}_pole_product_s2": product})
            self.figures[f"{stage}_response_error_pct"] = 100 * error
        in_c = float(np.interp(SPOT, freq, values[4])) / (2 * math.pi * SPOT)
        if in_c <= 0:
            raise fit.FitError(f"input capacitance {in_c:.3g} F is not positive")
        self.parameters["in_c_f"] = in_c
        freq, values = self.read("ac_out", 1)
        self.out_c = float(np.interp(SPOT, freq, values[0])) / (2 * math.pi * SPOT)
        self.figures.update(sigbuf_bw_ghz=sig_pole / 1e9, pdbuf_bw_ghz=pd_pole / 1e9,
                            coupling_corner_mhz=coupling / 1e6, in_c_ff=in_c * 1e15)
        self.chain_supply = supply - pga_idle
        return in_ref

    def pdbuf(self, in_ref):
        """PDBUF alone: its transfer at the grid pairs, read from quasi-static holds.

        Its input steps through SIGBUF's output at evenly spaced levels of the input pin.
        """
        sigbuf = self.sigbuf_transfer
        idle = sigbuf[0]
        start = HOLD
        order, source, stop = self.staircase(idle, np.polynomial.polynomial.polyval(
            np.linspace(IN_RANGE, -IN_RANGE, LEVELS), sigbuf))
        body = self.code_sources(MID, MID, MID, 15) + [
            BIAS, "xpdbuf n1 n2 alpha2 alpha1 alpha0 beta2 beta1 beta0 vbn vbp vdd 0 sawlm_pdbuf",
            ".csparam vsupply={vdd}", f"vin n1 0 dc {idle:.6f} pwl({source})"]
        control = []
        for alpha in GRID:
            for beta in GRID:
                control += self.code_alters("alpha", alpha, 3) + self.code_alters("beta", beta, 3)
                control += [f"tran {HOLD_STEP} {stop:.6g}",
                            f"wrdata {self.prefix}holds_{alpha}{beta}.dat v(n1) v(n2)"]
        self.deck("holds", body, control)

        coupling_tau = self.parameters["coupling_tau_s"]
        outputs = []
        for alpha in GRID:
            for beta in GRID:
                time, values = self.read(f"holds_{alpha}{beta}", 2)
                swing = values[0] - fit.low_pass(time, values[0], coupling_tau)
                x, y = fit.hold_points(time, swing, values[1], start, HOLD, order)
                coefficients = fit.polynomial(x, y, 5, f"PDBUF transfer at alpha {alpha}, beta {beta}", slope=-1)
                for power, unit in enumerate(("v", "v_v", "1_v", "1_v2", "1_v3", "1_v4")):
                    self.parameters[f"pdbuf_a{alpha}_b{beta}_c{power}_{unit}"] = float(coefficients[power])
                outputs += [y.min(), y.max()]
                if (alpha, beta) == (MID, MID):
                    # slope at the idle point, against the AC gain; secant over the outer holds, fitted and read
                    ends = np.polynomial.polynomial.polyval(x[[0, -1]], coefficients)
                    self.figures["pdbuf_gain_44"] = float(coefficients[1])
                    self.figures["pdbuf_gain_44_ac"] = self.pdbuf_ac_gain
                    self.figures["pdbuf_secant_44_fit"] = float((ends[1] - ends[0]) / (x[-1] - x[0]))
                    self.figures["pdbuf_secant_44_holds"] = float((y[-1] - y[0]) / (x[-1] - x[0]))
                    self.figures["pdbuf_fit_error_mv"] = fit.polynomial_error(x, y, coefficients) * 1e3
                    self.parameters["coupled_range_v"] = float(max(-x[0], x[-1]))
        return min(outputs), max(outputs)

    def pga(self, low, high):
        """PGA alone: output current against its input and its output voltage.

        The unit PMOS gates are coupled from the input and the NMOS gates are not, so the
        current is read from quasi-static holds of the input about a settled start, at each
        output voltage, and again about starts PGA_SHIFT either side, which give the NMOS
        gates' share of an offset of the input's DC. The coupling's time constant is read
        where the transconductance is halfway between its value at DC (NMOS alone) and above
        the coupling corner.
        """
        margin = 0.05
        low, high = low - margin, high + margin
        # about the mean idle output of PDBUF over the grid, where the input's DC sits
        reference = float(np.mean([self.parameters[f"pdbuf_a{alpha}_b{beta}_c0_v"] for alpha in GRID for beta in GRID]))
        order, source, stop = self.staircase(reference, np.linspace(low, high, PGA_LEVELS))
        body = self.code_sources(0, 0, 0, 15) + [
            ".csparam vsupply={vdd}", BIAS, "xpga pin pout pga3 pga2 pga1 pga0 vbn vbp vdd 0 sawlm_pga",
            f"vpin pin 0 dc {reference:.6f} ac 1 pwl({source})", "vpout pout 0 dc {vdd/2} pwl(0 {vdd/2} 1 {vdd/2})"]
        control = ["ac dec 20 10k 100meg", "let transconductance = real(i(vpout) / v(pin))",
                   f"wrdata {self.prefix}pga_ac.dat transconductance"]
        for sign in (-1, 1):
            start = reference + sign * PGA_SHIFT
            _, shifted, _ = self.staircase(start, start - reference + np.linspace(low, high, PGA_LEVELS))
            control += [f"alter vpin dc = {start:.6f}", f"alter @vpin[pwl] = [ {shifted} ]",
                        f"tran {HOLD_STEP} {stop:.6g}", f"wrdata {self.prefix}pga_shift{sign:+d}.dat v(pin) i(vpout)"]
        control += [f"alter vpin dc = {reference:.6f}", f"alter @vpin[pwl] = [ {source} ]"]
        # out settles at VDD/2, where the CMFB holds its mean, and steps with the first hold, so
        # that the PMOS gates see its swing through their drain capacitance as they do in the chain
        outs = np.linspace(-OUT_RANGE, OUT_RANGE, PGA_STEPS)
        half = self.vdd / 2
        for index, out in enumerate(outs):
            control += [f"alter @vpout[pwl] = [ 0 {half:.6f} {HOLD:.6g} {half:.6f} {HOLD + 40e-12:.6g} {half + out:.6f}"
                        f" {stop:.6g} {half + out:.6f} ]", f"tran {HOLD_STEP} {stop:.6g}",
                        f"wrdata {self.prefix}pga_y{index}.dat v(pin) i(vpout)"]
        control += [f"alter @vpout[pwl] = [ 0 {half:.6f} {stop:.6g} {half:.6f} ]"]
        for code in (1, 2, 4, 8, 0):
            control += self.code_alters("pga", code, 4)
            control += [f"tran {HOLD_STEP} {stop:.6g}", f"wrdata {self.prefix}pga_code{code}.dat v(pin) i(vpout)"]
        self.deck("pga", body, control)

        def holds(name):
            time, values = self.read(name, 2)
            return fit.hold_points(time, values[0], values[1], HOLD, HOLD, order)

        xs, ys, currents = [], [], []
        for index, out in enumerate(outs):
            volts, current = holds(f"pga_y{index}")
            fit.polynomial(volts, current, 1, f"PGA current at out {out:+.3f} V", slope=-1)
            xs.append(volts - reference)
            ys.append(np.full(volts.shape, out))
            currents.append(current)
        surface, error = fit.pga_surface(np.concatenate(xs), np.concatenate(ys), np.concatenate(currents))
        for i in range(6):
            for j in range(3):
                unit = "a" if i + j == 0 else ("a_v" if i + j == 1 else f"a_v{i + j}")
                self.parameters[f"pga_x{i}_y{j}_{unit}"] = float(surface[i][j])
        self.parameters.update(pga_ref_v=reference, pga_range_v=max(high - reference, reference - low),
                               out_range_v=OUT_RANGE, pga_shift_range_v=PGA_SHIFT)
        self.figures["pga_fit_error_ua"] = error * 1e6

        # the NMOS gates' share of an input DC offset, against the swing
        (volts_low, low_current), (volts_high, high_current) = (holds(f"pga_shift{sign:+d}") for sign in (-1, 1))
        swing = (volts_low - (reference - PGA_SHIFT) + volts_high - (reference + PGA_SHIFT)) / 2
        shift = fit.polynomial(swing, (high_current - low_current) / (2 * PGA_SHIFT), 2, "PGA offset share")
        for power, unit in enumerate(("a_v", "a_v2", "a_v3")):
            self.parameters[f"pga_shift_c{power}_{unit}"] = float(shift[power])
        self.figures["pga_shift_gm_ms"] = float(shift[0]) * 1e3
        freq, values = self.read("pga_ac", 1)
        lowest, top = values[0][0], values[0][-1]
        corner = fit.crossing(np.log(freq), (values[0] - lowest) / (top - lowest), 0.5, "PGA coupling")
        self.parameters["pga_coupling_tau_s"] = fit.tau(math.exp(corner))
        self.figures["pga_coupling_corner_mhz"] = math.exp(corner) / 1e6

        # units of each code bit, from the transconductance over the holds
        volts, leak = holds("pga_code0")
        full = fit.slope(volts, currents[PGA_STEPS // 2] - leak, "PGA at pga 15")
        self.figures["pga_gm_ms"] = -full * 1e3
        for bit, code in enumerate((1, 2, 4, 8)):
            volts, current = holds(f"pga_code{code}")
            units = 15 * fit.slope(volts, current - leak, f"PGA at pga {code}") / full
            if units <= 0:
                raise fit.FitError(f"PGA bit {bit} turns on {units:.3g} units")
            self.parameters[f"pga_bit{bit}_units"] = units
            self.figures[f"pga_bit{bit}_units"] = units

    def cmfb(self):
        """CMFB alone with out held: mean current against out, its time constant and capacitance."""
        body = [".csparam vsupply={vdd}", "xcmfb out vdd 0 sawlm_cmfb", "vout out 0 dc {vdd/2} ac 1"]
        half = self.vdd / 2
        control = [f"dc vout {half - CMFB_RANGE:.6f} {half + CMFB_RANGE:.6f} 0.5m",
                   f"wrdata {self.prefix}cmfb_dc.dat i(vout) i(vdd)",
                   "ac dec 40 1k 4g",
                   "let conductance = real(-i(vout) / v(out))",
                   "let susceptance = imag(-i(vout) / v(out))",
                   f"wrdata {self.prefix}cmfb_ac.dat conductance susceptance"]
        # output conductance at a spot frequency against the mean current, over out
        for index, volts in enumerate(np.linspace(half - CMFB_SPREAD, half + CMFB_SPREAD, 5)):
            control += [f"alter vout dc = {volts:.6f}", "op", "let current = i(vout)", "echo spot_current = $&current",
                        "ac dec 10 1g 4g", "let conductance = real(-i(vout) / v(out))",
                        f"wrdata {self.prefix}cmfb_spot{index}.dat conductance"]
        log = self.deck("cmfb", body, control)
        spot_currents = [float(value) for value in re.findall(r"(?m)^spot_current = (\S+)", log)]

        volts, values = self.read("cmfb_dc", 2)
        current = values[0]
        top, bottom = current.max(), current.min()
        if top - bottom < 4e-3:
            raise fit.FitError(f"CMFB current spans only {1e3 * (top - bottom):.3g} mA over out +-{CMFB_RANGE} V")
        linear = (current > bottom + 0.2 * (top - bottom)) & (current < top - 0.2 * (top - bottom))
        gain = -fit.slope(volts[linear], current[linear], "CMFB current")
        if gain <= 0:
            raise fit.FitError(f"CMFB current rises with out ({-gain:.3g} A/V), the loop would be positive")
        middle = float(np.interp(half, volts, current))
        self.parameters.update(cmfb_i_a=middle, cmfb_g_a_v=gain,
                               cmfb_range_v=float(volts[linear].max() - volts[linear].min()) / 2)
        cmfb_supply = float(np.interp(half, volts, -values[1])) - middle

        freq, values = self.read("cmfb_ac", 2)
        low = values[0][0]
        if abs(low - gain) > 0.3 * gain:
            raise fit.FitError(f"CMFB conductance {low:.3g} S at {freq[0]:.3g} Hz against {gain:.3g} S from the sweep")
        pole = fit.crossing(np.log(freq), -values[0], -low / math.sqrt(2), "CMFB conductance")
        self.parameters["cmfb_tau_s"] = fit.tau(math.exp(pole))
        cmfb_c = float(np.interp(SPOT, freq, values[1])) / (2 * math.pi * SPOT)
        if len(spot_currents) != 5:
            raise fit.FitError(f"CMFB spot runs printed {len(spot_currents)} currents, not 5")
        conductances = []
        for index in range(5):
            freq, values = self.read(f"cmfb_spot{index}", 1)
            conductances.append(float(np.interp(SPOT, freq, values[0])))
        per_amp, output_conductance = np.polyfit(spot_currents, conductances, 1)
        if not 0 < output_conductance + per_amp * middle < low:
            raise fit.FitError(f"CMFB output conductance {output_conductance + per_amp * middle:.3g} S at {SPOT:.3g} Hz "
                               f"against {low:.3g} S at DC")
        self.parameters.update(cmfb_g_out_a_v=float(output_conductance), cmfb_g_out_per_a_1_v=float(per_amp))
        self.parameters["out_c_f"] = self.out_c + cmfb_c
        self.parameters["vdd_i_a"] = self.chain_supply + cmfb_supply
        self.figures.update(cmfb_g_a_v=gain, cmfb_g_out_6ma_ms=(output_conductance + per_amp * 6e-3) * 1e3, cmfb_tau_us=self.parameters["cmfb_tau_s"] * 1e6,
                            out_c_ff=self.parameters["out_c_f"] * 1e15)

    def run(self):
        in_ref = self.chain()
        low, high = self.pdbuf(in_ref)
        self.pga(low, high)
        self.cmfb()
        missing = [name for name in self.expected() if name not in self.parameters]
        if missing:
            raise fit.FitError(f"parameters not fitted: {', '.join(missing)}")
        return self.parameters

    def supply(self, term, alpha, beta, pga):
        """Supply current of each block at its idle point, each on a supply of its own, at the codes given."""
        in_ref = self.parameters["in_ref_v"]
        weights = {code: weight for code, weight in zip(GRID, grid_weights(alpha))}
        idle = sum(weights[a] * weight_b * self.parameters[f"pdbuf_a{a}_b{b}_c0_v"]
                   for a in GRID for b, weight_b in zip(GRID, grid_weights(beta)))
        body = self.code_sources(term, alpha, beta, pga) + [".csparam vsupply={vdd}"]
        for block in BLOCKS:
            body.append(f"vdd_{block} vdd_{block} 0 dc {{vdd}}")
        body += ["xbias vbn vbp vdd_bias 0 sawlm_bias",
                 "xterm in term2 term1 term0 vbn vbp vdd_term 0 sawlm_term", f"vin in 0 dc {in_ref:.6f}",
                 "xsigbuf in n1 vbn vbp vdd_sigbuf 0 sawlm_sigbuf",
                 "xpdbuf n1 n2 alpha2 alpha1 alpha0 beta2 beta1 beta0 vbn vbp vdd_pdbuf 0 sawlm_pdbuf",
                 "xpga n2copy out pga3 pga2 pga1 pga0 vbn vbp vdd_pga 0 sawlm_pga", f"vn2 n2copy 0 dc {idle:.6f}",
                 "vout out 0 dc {vdd/2}", "xcmfb cmfbout vdd_cmfb 0 sawlm_cmfb", "vcmfb cmfbout 0 dc {vdd/2}"]
        control = ["op"] + [f"echo supply_{block} = $&i(vdd_{block})" for block in BLOCKS]
        control += ["echo output_pga = $&i(vout)", "echo output_cmfb = $&i(vcmfb)"]
        log = self.deck("supply", body, control)
        found = {name: float(value) for name, value in re.findall(r"(?m)^(supply_\w+|output_\w+) = (\S+)", log)}
        if len(found) != len(BLOCKS) + 2:
            raise fit.FitError(f"the supply deck printed {len(found)} of {len(BLOCKS) + 2} currents")
        # current from each block's supply, less what its output sends into a held node
        currents = {block: -found[f"supply_{block}"] for block in ("bias", "term", "sigbuf", "pdbuf")}
        currents["pga"] = -found["supply_pga"] - max(found["output_pga"], 0.0)
        currents["cmfb"] = -found["supply_cmfb"] - found["output_cmfb"]
        return currents

    @staticmethod
    def expected():
        text = (ROOT / "models" / "sawlm_model.va").read_text()
        return re.findall(r"parameter real (\w+)", text)


def high_pass(freq, time_constant):
    s = 2j * math.pi * np.asarray(freq) * time_constant
    return s / (1 + s)


def grid_weights(code):
    """Quadratic weights of the grid codes 0, 4 and 7 at `code`, as the model interpolates."""
    return ((code - 4) * (code - 7) / 28, code * (code - 7) / -12, code * (code - 4) / 21)


def model_dut(card_path):
    return [f'.include "{card_path}"',
            "ndut in out term2 term1 term0 alpha2 alpha1 alpha0 beta2 beta1 beta0 pga3 pga2 pga1 pga0 vdd 0 sawlm_fitted"]


def trim_model(bench):
    """The eye trim on the model: term and cathode, pga, then every pair's static levels."""
    bias = bench.trim_bias()
    pga, imod, reached = trim.choose_pga(bench.modulation, target=5.0)
    pairs = [(alpha, beta) for alpha in range(8) for beta in range(8)]
    levels = bench.static_levels("pairs", pairs, pga, "v(popt)")
    static = {pair: eye.rlm(found) for pair, found in levels.items()}
    best = max(static, key=lambda pair: (static[pair], -pair[0], -pair[1]))
    return bias, pga, imod, reached, best, static

# CMFB start-up and loop

These notes describe the CMFB block's start-up and loop, with the runs behind each figure. Its
design failures are in the design failure notes. "Scratch" runs are copies of a testbench's
own deck, rerun by hand with extra probes or a changed control section, and kept only as notes
here.

## Start-up circuit

The filter node of the CMFB starts below vss, because the VCSEL pulls `out` about 0.23 V under
ground while the cathode supply is on and vdd is still at 0. A 10 us filter cannot recover that
within 1 us, so a pair of pass gates ties the filter node to the reference divider during
power-up. The hold is released by signals that do not depend on the ramp rate:

- a supply detector, 0.36 of vdd on the gate of a small NMOS against 1 uA from the bias, which
  resets both timer capacitors while vdd is low;
- the hold timer, 0.9 pF charged by 2 uA from the bias, which releases the pass gates once it
  reaches the trip of an inverter;
- the settle timer, 1.9 pF charged by 1 uA, which keeps a second pair of pass gates on across
  the first two filter resistors until it trips.

While the filter node is held the loop is open, and `out` sits where the source's open-loop
current puts it, about 0.3 V above VDD/2 at ff and 1.32 V. The hold is therefore short, and for
the next microsecond or so the filter runs at a third of its resistance, so the loop has three
times its bandwidth while `out` and the board tail at `in` settle. When the bypass opens, the
two ends of the bypassed resistors are within millivolts of each other and `out` steps by about
3 mV. Both timers start at whichever comes later, the bias or the supply, so a slow ramp gets
the same hold as a fast one. Because the filter capacitor is split between vdd and vss, the
filter node follows VDD/2 on its own when vdd is still rising after the release.

| Corner | Detector trip (vdd) | Hold ends | Bypass opens | Loop with the bypass on: pm, ugf |
|---|---|---|---|---|
| tt | 0.73 V | 0.26 us | 0.95 us | 69.6 deg, 2.53 MHz |
| ss_cold | 0.90 V | 0.34 us | 1.36 us | 72.9 deg, 1.94 MHz |
| ss_hot | 0.74 V | 0.29 us | 0.95 us | 77.2 deg, 1.52 MHz |
| ff_cold | 0.68 V | 0.23 us | 0.88 us | 61.4 deg, 3.95 MHz |

Times are from the start of a 100 ns ramp. The trips come from a scratch DC sweep of vdd on
`sawlm_cmfb_split` alone with `out` held at VDD/2. The times come from scratch reruns of the
startup deck at pga 15 and alpha 7, where the precharge and bypass signals cross VDD/2, and the
loop figures from scratch copies of the loop testbench's deck with the settle timer's reset tied
to vdd, which holds the bypass on (worst of pga 0 and 15). The loop testbench itself sees the
bypass off, as it is in the operating point.

## Start-up codes

The startup testbench runs five transients in one deck: the 100 ns ramp at pga 0 and 15 with
alpha 0 and 7 (beta 7), and the 10 us ramp at pga 15, alpha 7 and beta 7. It prints the worst of
each figure. From `signoff sim signoff/sawlm.toml startup --corner CORNER --samples 0` on commit
474d4c5 (PDBUF and the PGA from their extraction):

| Corner | out_error_mv | bias_error_mv | ivcsel_peak_ma |
|---|---|---|---|
| tt | 6.6 | 5.1 | 12.7 |
| ss_cold | 4.0 | 4.4 | 12.4 |
| ss_hot | 3.2 | 4.8 | 7.5 |
| ff_cold | 11.0 | 5.3 | 15.1 |

The 16 mismatch samples at tt (`--samples 16 -j 2`) give out_error_mv from 5.2 to 7.9 and
bias_error_mv from 4.8 to 5.4. About 8 mV of static error stays at ff and 1.32 V. It comes from
the error amplifier's output mirror, whose xm8 runs in weak inversion with its drain 0.27 V
above xm7's, so its ratio reads 2.24 instead of 2. Evening out the two drains would change the
loop gain at every corner and was not tried. The crossings are in the crossings record; the
ff, 1.32 V, -10 C crossing with wcs passives, which read 96 mV with the single timer, reads
12.8 mV.

## Cathode supply after vdd

The datasheet requires the cathode supply to be on before vdd ramps. A scratch run at tt shows
the other order: vdd ramps in 100 ns from 0, and the cathode ramps from 0 to -1.41 V between 2.0
and 2.1 us (alpha 7, beta 7).

| pga | `out` before the cathode | `out` at its lowest | Back within 30 mV of VDD/2 | out_error_mv, 3.1 to 4.1 us |
|---|---|---|---|---|
| 0 | 0.82 V | -0.21 V | 2.83 us | 2.9 |
| 15 | 0.96 V | 0.31 V | 3.99 us | 287.2 |

With no VCSEL current the source cannot hold `out`, which rises to 0.8 to 1.0 V, and the filter
node follows it upwards by 55 mV by 2 us. When the cathode comes on, the VCSEL pulls `out` down,
the source is still off, and the filter must slew back through 750 kohm before the loop regulates
again. At pga 15 that takes 1.9 us after the cathode is up. The VCSEL current never overshoots (6.07 mA at
its peak), because the source is off when the cathode arrives. The later the cathode comes, the
further the filter node drifts, so the order in the datasheet stands.

## Loop testbench

The loop testbench now places the core and `sawlm_cmfb_split` on the shared board and takes its
termination code and cathode voltage from the shared trim, with the cathode set on the reference
VCSEL alone. It breaks the loop at the CMFB sense pin and reruns the two injections at pga 0 and
15. From `signoff sim signoff/sawlm.toml loop --corner CORNER --samples 0`:

| Corner | pm_deg (pga 0, 15) | ugf_mhz (pga 0, 15) | dc_gain_db (pga 0, 15) | Loop sign |
|---|---|---|---|---|
| tt | 78.7, 80.4 | 0.89, 0.77 | 34.8, 33.5 | +1, +1 |
| ss_cold | 80.8, 81.6 | 0.68, 0.63 | 34.1, 33.4 | +1, +1 |
| ss_hot | 83.4, 84.0 | 0.53, 0.49 | 32.0, 31.4 | +1, +1 |
| ff_cold | 73.0, 76.9 | 1.42, 1.09 | 37.2, 34.8 | +1, +1 |

The unity-gain frequency is still under the 0.8 MHz budget at ss_cold and ss_hot. The loop gain
and the filter's rppd and cmim both move with the corner, 2.7 to 1 from ff_cold to ss_hot, and a
filter time constant alone cannot fit that into 0.8 to 1.5 MHz. This stays open.

## Planted fault

The planted fault that swaps the error amplifier's inputs applies to the CMFB with the settle
timer with `patch -p1`. Applied to the working tree and reverted after the run, the startup
testbench at tt reads 461.0 mV (`out` latched at 0.33 V or 1.06 V, depending on the case)
against the 30 mV limit.

## Clamp of out at power-up

With the cathode supply on and vdd still at 0, the VCSEL pulls `out` below vss: -0.317 V at
ss_cold before the clamp, where the drain junctions on `out` start to conduct. A 100 um NMOS with
its gate and source on vss, off in operation, now holds `out` at -0.295 V there, together with
the PGA dummy's two NMOS. The startup testbench prints the lowest `out` of every case as
out_min_v, and the project's row out_floor holds it above -0.3 V at every corner. A 200 um clamp
gave -0.286 V but cost 0.11 GHz of bandwidth at ss_cold on its capacitance.

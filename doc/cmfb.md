# CMFB start-up and loop

These notes describe the CMFB block's start-up and loop, with the runs behind each figure. Its
design failures are in the design failure notes. "Scratch" runs are copies of a testbench's
own deck, rerun by hand with extra probes or a changed control section, and kept only as notes
here.

## Start-up circuit

The filter node of the CMFB starts below vss, because the VCSEL pulls `out` about 0.23 V under
ground while the cathode supply is on and vdd is still at 0. A 10 us filter cannot recover that
within 1 us, so a pair of pass gates ties the filter node to the reference divider during
power-up. The hold is released by two signals that do not depend on the ramp rate:

- a supply detector, 0.36 of vdd on the gate of a small NMOS against 1 uA from the bias, which
  resets a timer capacitor while vdd is low;
- the timer itself, 1.9 pF charged by 2 uA from the bias, which releases the pass gates once it
  reaches the trip of an inverter.

The timer starts at whichever comes later, the bias or the supply, so a slow ramp gets the same
hold as a fast one. Because the filter capacitor is split between vdd and vss, the filter node
follows VDD/2 on its own when vdd is still rising after the release.

| Corner | Detector trip (vdd) | Release, 100 ns ramp |
|---|---|---|
| tt | 0.73 V | 0.52 us |
| ss_cold | 0.90 V | 0.71 us |
| ss_hot | 0.74 V | 0.53 us |
| ff_cold | 0.68 V | 0.48 us |

The trips come from a scratch DC sweep of vdd on `sawlm_cmfb_split` alone with `out` held at
VDD/2, the release times from scratch reruns of the startup deck at pga 15 and alpha 0 with the
precharge node probed.

## Start-up codes

The startup testbench runs five transients in one deck: the 100 ns ramp at pga 0 and 15 with
alpha 0 and 7 (beta 7), and the 10 us ramp at pga 15, alpha 7 and beta 7. It prints the worst of
each figure. Figures in mV from `signoff sim signoff/sawlm.toml startup --corner CORNER --samples 0`:

| Corner | pga 0, alpha 0 | pga 0, alpha 7 | pga 15, alpha 0 | pga 15, alpha 7 | 10 us ramp | bias_error_mv | ivcsel_peak_ma |
|---|---|---|---|---|---|---|---|
| tt | 5.5 | 5.5 | 9.8 | 6.4 | 3.9 | 5.6 | 14.5 |
| ss_cold | 8.0 | 8.0 | 13.1 | 7.5 | 0.6 | 4.0 | 13.8 |
| ss_hot | 10.0 | 10.0 | 19.7 | 16.4 | 0.5 | 4.7 | 10.2 |
| ff_cold | 5.8 | 5.8 | 14.5 | 15.3 | 7.7 | 5.9 | 16.1 |

The 16 mismatch samples at tt (`--samples 16 -j 2`) give out_error_mv from 7.7 to 17.5 (sample
16, pga 15 and alpha 0) and bias_error_mv from 5.2 to 6.1. The 10 us ramp stays at 2.1 to 4.8 mV
over the samples. pga 15 is the worst code everywhere, because the PGA turns the board tail at
`in` into a DC current at `out`. One run of the deck takes 58 to 69 s of CPU time at the four
corners.

The old CMFB gave, on the same testbench, 13.0 mV at tt (pga 15, alpha 0), 21.1 mV at ss_hot
(pga 15, alpha 0) and 18.6 mV at ff_cold (pga 15, alpha 7).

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

The planted fault that swaps the error amplifier's inputs still applies to the new CMFB with
`patch -p1`. On a copy of the tree the startup testbench at tt reads 455.2 mV (`out` latched at
1.06 V) against the 30 mV limit.

# Supply supervisor

The supervisor keeps the laser disabled while vdd is too low to run the driver. Its output `ok`
is a CMOS level that is high once vdd has risen above about 0.998 V and falls again below about
0.968 V. The trip comes from a bandgap built into the comparator itself, so it does not follow
the MOS threshold as the CMFB's old detector (`supply_low`) does. That detector will be replaced
by this block in a later change.

| Pin | Direction | Function |
|---|---|---|
| ok | output | high while vdd is above the trip, low below it and during power-up |
| vdd | supply | the driver's supply, sensed directly |
| vss | ground | |

## How it works

A resistor divider puts two taps on vdd, x1 at 0.8 of vdd and x2 about 58 mV lower at the trip.
Tap x1 drives the bases of a small HBT bank (4 instances of Nx=1) and x2 those of a large one
(16 instances of Nx=10), whose emitters go through xr1 to a common tail resistor xre. PMOS
mirrors compare the two collector currents. At the trip they are equal, so the 40:1 emitter
ratio sets

    VT ln 40 = (x1 - x2) + I xr1,   with I = (x1 - VBE1) / (2 xre)

Both taps scale with vdd, so the trip is

    vdd = (VT ln 40 + g VBE1) / ((k1 - k2) + g k1),   g = xr1 / (2 xre)

where k1 and k2 are the tap ratios. The numerator is a bandgap sum with VBE at a weight g of
0.275, which cancels the PTAT drift, and the weight below one is what puts the trip under the
1.2 V of an ordinary bandgap. Because the bases hang on the divider, there is no loop that needs
starting, and below the trip the large bank always carries more current than the small one, so
the comparator never reports ok on the way up.

The comparator output drives two inverters. While ok is high a PMOS shorts 3% of the divider's
top, which raises both taps and gives about 30 mV of hysteresis. When vdd is too low for any
current to flow, an off NMOS holds the comparator output low, and small capacitors keep the
output nodes in that state while a fast ramp couples them up through the PMOS wells.

## Results

The testbench benches/supervisor.sp sweeps vdd from 0 V to the corner's supply at 125 V/s and
back down, holds 1.08 V on the way down, and then powers the block up again from 0 V in 100 ns
and in 100 us. Schematic figures from `signoff run signoff/sawlm_modes.toml` on commit 7248ca2:

| Corner | Rising trip (V) | Falling trip (V) | Hysteresis (mV) | Supply current (uA) |
|---|---|---|---|---|
| tt | 0.9979 | 0.9688 | 29.0 | 11.8 |
| ss_cold | 0.9969 | 0.9669 | 30.0 | 7.8 |
| ss_hot | 0.9979 | 0.9686 | 29.3 | 10.8 |
| ff_cold | 0.9979 | 0.9686 | 29.3 | 13.7 |

Over 30 mismatch samples at each of ss_cold and ff_cold (the whole run of commit 7248ca2; CI
runs 16, to keep its time) the trips spread by 9.0 to 9.3 mV at one sigma, so the mean plus or minus three sigma stays within 0.970 to 1.026 V rising and 0.941
to 0.996 V falling, against the 0.92 to 1.04 V window. The kit draws a 10% area mismatch for
each HBT instance whatever its Nx, which is why the banks are built of separate instances. On
every ramp and at every corner ok stays below 13 mV until vdd reaches 0.9 V, and it is high
20 us after vdd arrives.

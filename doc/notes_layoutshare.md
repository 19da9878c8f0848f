# Shared layer table of the layout scripts

## What changed

The layer table and the drawing helpers that `layout/sawlm_pga.py` and `layout/sawlm_pdbuf.py`
each had their own copy of now live in `layout/kit.py`. Both scripts import it. The module holds
the kit's layer numbers (the union of both old tables plus the MIM and PolyRes layers that the
PDBUF script looked up by number), the layout itself and these helpers:

| Helper | Was in |
|---|---|
| rect, vias, label, place | both scripts |
| stack (now with a lowest level) | both scripts, PGA's always from metal1 |
| mos, the PCell check, returning the cell, finger width, pitch, length and fingers | PGA `device`, PDBUF `mos` |
| gate_bar | PGA `gate_bar`, PDBUF inline |
| stripe, extend_stripes, tap_stripes | PGA `stripe`, `tap_stripes` and loops, PDBUF inline |
| tap_rail (active, pSD on a ptap, contacts, metal1, via1, metal2) | both scripts inline |
| write | both scripts |

Placement, straps, tracks, trunks, the resistors, the MIMs and the wells stay in the block
scripts. `layout/plot.py` was not changed, because its hidden-layer set names layers (texts,
markers, implants) that neither drawing uses and shares no code with them.

KLayout does not put the script's folder on `sys.path` when it runs `klayout -zz -r`, so each
script inserts its own folder (from `__file__`) before the import. A run from `/tmp` of
`klayout -zz -r /work/wt_layoutshare/layout/sawlm_pga.py` found the module and wrote the GDS.

The PCell check had a finger-width tolerance of 1 nm in the PGA and 10 nm in PDBUF. The shared
check uses 5 nm, one step of the grid that the PCell snaps the finger to. A scratch run of the
PCells gave 1.845 um for 7.39 um in 4 fingers and 5.655 um for 141.4 um in 25 and 28.28 um in 5,
the largest offsets (2.5 nm and 1 nm) among PDBUF's devices, and none for the PGA's.

The planted fault `tests/faults/pga_source_stripe_open.patch` was regenerated for the new line
(87 instead of 192, with the device argument). It is the same bug with the same first lines.

## Checks

| Check | Result | Command |
|---|---|---|
| GDS against the build before the change | zero XOR shapes on every layer of both blocks (19 layers of sawlm_pga, 29 of sawlm_pdbuf), equal texts, equal cell names (10 and 59 cells) | `make layout`, then a scratch KLayout XOR in `/tmp` with `$PYTHON_EXE` |
| Plots | `make layout-plot` rewrote both PNGs byte for byte the same | `make layout-plot` |
| Faulted PGA GDS, old patch on the old script against the new patch on the new script | zero XOR shapes on every layer | `git apply`, `make layout` in scratch copies, the same XOR |
| Patch | applies | `git apply --check tests/faults/pga_source_stripe_open.patch` |
| LVS, PGA | circuits match uniquely, 76 devices and 42 nets | `signoff extract signoff/sawlm_layout.toml sawlm_pga -j 1` |
| LVS, PDBUF | circuits match uniquely, 73 devices and 39 nets | `signoff extract signoff/sawlm_layout.toml sawlm_pdbuf -j 1` |
| Whole layout configuration | DRC no violation on both, LVS 68 devices and 8 ports (PGA) and 63 devices and 10 ports (PDBUF) match, fault caught by LVS, pga_modulation 5.484 mA at ss_hot, pdbuf_bandwidth 4.899 GHz at ss_cold (open, listed in signoff/pending), SIGNOFF OPEN on that row only, 5 min 7 s | `signoff run signoff/sawlm_layout.toml -j 1` |

`duplicates --repo layout` listed one pair before the change (the two scripts' layer tables,
helpers and PCell checks, lines 112 to 122 of the PDBUF script against lines 10 to 20 of the PGA
script, with three more runs). After it, it lists none. At three lines it still pairs the loops
of `extend_stripes` and `tap_stripes` and the PGA's six `mos` lines, by shape only.

The configuration `signoff/sawlm.toml` and pytest were not run, because the GDS and the
extracted netlists of both blocks are unchanged.

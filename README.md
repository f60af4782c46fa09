# Liroot square-root extractor

A current-mode square-root extractor for differential-pressure flow meters, built on SKY130
thick-oxide devices (nfet_g5v0d10v5, pfet_g5v0d10v5) from a single 5 V supply. The input voltage
is forced onto a 50 kOhm resistor, and the resulting current drives a translinear quadratic cell
whose output, less its linear and constant parts, is K*sqrt(vin) with K = 10 uA/V^0.5. A
first-order delta-sigma modulator sits beside it. Every layout is drawn by the project's own
Python primitive library (`liroot.layout`) through Magic's sky130 device generators.

The design follows the translinear CMOS extractor of Riewruja et al. (CMOS square-root extractor
based on the MOS translinear principle, section 2). The specification is
`signoff/sqrt_extractor.limits.toml`, a locked copy that the project never edits.

## What is built

| part | where | state |
|---|---|---|
| Magic Tcl writer | `liroot/layout/magic.py` | generator devices (among them an nfet with gate contacts below the channel only), boxes, paths, via stacks, port labels, GDS |
| guard rings and deep n-well isolation | `liroot/layout/guard.py` | substrate, n-well and isolation rings, check that each is closed and tied to its net |
| ratioed mirror, common-centroid pair | `liroot/layout/mirror.py`, `pair.py` | two-dimensional arrays with one multi-finger cascode an output; units, dummies and centroids checked on the GDS |
| current-unit array | `liroot/layout/unit_array.py` | equal series-stack units with their own drains, one-finger dummies at both row ends, a switching order in point-symmetric pairs; counts, channels, dummies and the partial-sum centroids checked on the GDS; sample `unit_array_31` passes drc, lvs and pex at 5,525 um2 |
| offset DAC unit | `characterisation/dac_unit.py` | 5 x 0.5/19 (the nfet's model bins end near L = 20 um) chosen by a 400-unit mismatch run: sigma 0.39 to 0.43 % over tt, ss and ff against 0.5 %, where 4 x 0.5/19 reaches 0.52 % at ff (Offset DAC unit sizing) |
| res_xhigh_po and cap_mim_m3_1 arrays | `liroot/layout/resistor.py`, `mimcap.py` | dummy ends, unit counts, lengths, dummy ring, centroids |
| 5 V logic: inverter, NAND2, NOR2, AOI21, transmission gate, D flip-flop | `liroot/layout/logic.py` | two rows under one n-well and one substrate ring, and gates side by side in shared-well rows; device counts and the 15 um tap reach checked on the GDS; each sample passes drc, lvs and pex and its truth row (bench `tran_GATE`, no wrong output) at five corners (Primitive library, section 5 V logic) |
| ideal model | `liroot/model.py` | K*sqrt(vin) with K = sqrt(I4/(4R)), the transfer error and the offset as the specification defines them, apart from the benches; its tests use hand figures, and the `cal` bench's figures are checked against it |
| sizing | `liroot/sizing.py` | square law from the characterisation in `characterisation/`, and the cascode length rule |
| quadratic cell M14 to M17 | `liroot/cells/quadratic_cell.py` | passes drc, lvs and pex, and the row `quadratic_law` (bench `core`) at five corners |
| follower (OTA, M5, compensation, R) | `liroot/cells/follower.py` | passes drc, lvs and pex; phase margin at least 71 degrees and bandwidth at least 6.3 MHz on the schematic at five corners (benches `stability` and `ac`, doc/follower.rst); 3,382 um2 with R against budgets of 3,000 um2 and 400 um2 for R |
| current path around the cell (`sqrt_core`) | `liroot/cells/sqrt_core.py` | passes drc, lvs and pex, and the rows `core_transfer_error`, `core_transfer_error_mc` and `core_supply` (bench `sqcore`); 9,893 um2 against a budget of 14,000 um2; bench `zero_input` prints its output at zero input (doc/sqrt_core.rst) |
| bias block (`bias`) | `liroot/cells/bias.py` | passes drc, lvs and pex; VBP, I5's fixed part and the cascode gates from a 10 uA feed with 9.75 uA of its own; the rows `bias_startup_current`, `bias_startup_time` and `bias_own_current` (bench `startup`) and `biased_core_transfer_error`, `biased_core_saturation` and `biased_core_supply` (bench `biased_core`, sqrt_core driven by the block) at five corners; 2,859 um2 against a budget of 3,500 um2 (doc/bias.rst) |
| trims: reference, offset DAC, decoder, gain DAC | `liroot/cells/lsb_ref.py`, `offset_dac.py`, `tos_decoder.py`, `gain_dac.py` | each passes drc, lvs and pex, and all four are placed in the extractor; LSB = IREF / 102 from unit ratios; bench `decoder` (row `decoder_truth`) at five corners; bench `trim` on the extracted extractor meets `offset_trim_step`, `offset_trim_range` and our `offset_least_step` at five corners and in 40 samples (doc/trims.rst) |
| operating points | `liroot/bench/points.py` | every point of `dc`, `supply`, `compliance`, `trim` and `cal` by plain Newton from a start of the block's own solution, a power-up transient where a fresh op lands on R's false solution; `characterisation/trim_transient.py` is the second simulation of the trim points (doc/operating_points.rst) |
| two-point calibration | `liroot/calibrate.py`, bench `cal` | chooses TGAIN and TOS from two ngspice processes a corner or sample, one of them kept open in pipe mode for its three batches of points; `transfer_error`, `offset`, `transfer_error_mc` and `offset_mc` on the trimmed, extracted extractor; faults `no_i5` and `m13_one_third_transfer` (doc/calibration.rst) |
| the whole extractor (`sqrt_extractor`) | `liroot/cells/sqrt_extractor.py` | bias, follower, core and both trims in one ring; passes drc, lvs and pex; 39,557 um2 against the 40,000 um2 row `area`; `bandwidth`, `supply_current`, `phase_margin` and `ideal_trim_error` met at five corners (doc/sqrt_extractor.rst) |

Every primitive has a sample cell that passes drc, lvs and pex on its own (doc/primitives.rst). These
are the project's own rows and checks. The extractor itself is signed off only when `signoff run
signoff/sqrt_extractor.toml` ends with `SIGNOFF PASS`, and it does not yet: every locked row that
is not met and everything not built yet is a row of `signoff/pending`.

## Tools

The project needs Magic, Netgen, KLayout, ngspice, GNU make, Python 3.11 with pip, the SKY130
PDK under `$PDK_ROOT`, and `signoff`, the sign-off command
that judges what the project builds. Only a run of `signoff` whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is an open row of
`signoff/pending`.

## Commands

On a fresh machine, from the repository root:

    make         # installs the pinned Python packages, builds every layout and netlist from source,
                 # then signoff run signoff/sqrt_extractor.toml
    make test    # the same set-up, unit tests, layout checks and the same sign-off

The Python packages the project imports (NumPy, KLayout's module, pytest) are pinned in
`requirements.txt`; `make setup`, the first step of both commands, installs that list with pip
into the Python that runs it, and `.ci/run` relies on it.

`make check-layout` runs the checks that extraction cannot make (guard rings closed and tied to
their nets by metal and vias) on every built cell, and fails on a missing or garbled manifest.
`make schematics` copies the built schematics over the committed ones after a sizing change.
Layouts are built again only when a file under `liroot/` or `characterisation/` is newer than
the last build. `.ci/run` checks the tools, makes a Python environment without pytest and runs
`make test` in it, so every CI run shows that the set-up step installs what the faults check
needs. The simulation budget and the CI times are in doc/benches.rst.

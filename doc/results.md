# Results

Each section names the run that made its figures. "The sample build" is `make lib`, `make unseen`, `make paths`, `signoff run signoff/gale.toml` and `make histograms` on a clean clone at commit 9cc4552, run on six cores (`taskset -c 2-7`, GALE_JOBS=6). Later commits up to the one that adds this file change only file helpers, job order and report labels, so the tables they write are the same. The sample is CI's (Makefile SAMPLE). a221oi_1 and mux2_1 are built only by `make lib CELLS=all`, and their figures are not in this file yet.

## Library at typ

| cell | Liberty grid | file bytes | worst signoff arcs item (share of the 5 % or 2 ps bound) | fit worst in-sample, capacitor and active load | worst unseen point, capacitor and active load (share of the bound) | step error |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 15 x 14 | 8,489 | 0.93 %, slew fall between points (0.19) | 3.23 % / 1.55 ps, 2.87 % / 7.80 ps | 0.41, 0.49 | 0.133 % |
| sg13g2_inv_2 | 11 x 16 | 7,496 | 1.36 %, slew fall between points (0.27) | as inv_1, one family fit | 0.34, 0.33 | 0.260 % |
| sg13g2_inv_4 | 11 x 16 | 7,513 | 0.91 %, delay fall (0.18) | as inv_1, one family fit | 0.18, 0.39 | 0.288 % |
| sg13g2_inv_8 | 13 x 15 | 8,039 | 1.41 %, slew rise (0.28) | as inv_1, one family fit | 0.62, 0.44 | 0.245 % |
| sg13g2_o21ai_1 | 14 x 11 | 26,934 | 1.57 %, B1 slew rise with A1&!A2 (0.32) | 3.38 % / 2.60 ps, 2.78 % / 2.13 ps | 0.59, 0.40 | 0.060 % |
| sg13g2_nand2_1 | 16 x 11 | 13,316 | 1.33 %, B slew rise with A (0.27) | 2.87 % / 1.91 ps, 2.65 % / 7.37 ps | 0.23, 0.33 | 0.072 % |
| sg13g2_nor2_1 | 15 x 13 | 14,285 | 1.84 %, B slew fall with !A (0.34) | 3.26 % / 1.59 ps, 2.58 % / 1.36 ps | 0.59, 0.32 | 0.140 % |
| sg13g2_buf_1 | 8 x 7 | 3,924 | 0.86 %, slew rise (0.17) | 3.05 % / 0.65 ps, 2.42 % / 6.69 ps | 0.12, 0.26 | 0.149 % |
| sg13g2_xnor2_1 | 12 x 10 | 17,868 | 1.13 %, A delay rise with !B between points (0.23) | 2.38 % / 2.43 ps, 2.33 % / 1.59 ps | 0.44, 0.32 | 0.078 % |
| sg13g2_ebufn_2, left out | 12 x 10 | 17,173 | not in the library | 39.09 % / 32.77 ps (disable cell_fall) | 3.34, 4.65 (disable cell_fall) | 0.070 % |

- signoff passed logic (9 of 9), reference and every delay and slew item of arcs (144 items). The kit median error (kit_median_error_typ_plain_pct) was 4.17 %, against the specification's 25 %.
- The five capacitance items that signoff fails (the inverters and buf_1) are discussed under pin capacitance below.
- The in-sample figures are the worst training point of each load kind against the design target of 2 % or 1 ps. No region was pruned.
- The unseen points of every cell in the library lie within the bound, and within the design target of 2.5 % or 1 ps except inv_8 (1.23 times), o21ai_1 (1.19) and nor2_1 (1.18).
- The step error is the worst delay or slew at 0.02 ns and h = 1 against a step cap five times finer.

## Pin capacitance

Each input's Liberty capacitance is the capacitor that gives an sg13g2_inv_1 driver the same delay as the pin itself (decks/pin_equivalent.sp). It comes out at 0.70 to 0.78 of charge over swing. The reason is that charge over swing counts the Miller charge that the pin draws when its own output switches, and most of it comes after the driving gate's 50 % point.

With charge over swing in the Liberty, 22 of the 32 decoder paths read 10 to 27 % slow against ngspice (probe run on the same cells before the change). With the delay-equivalent value, all 32 are within 10 %. signoff holds pin capacitance to charge over swing within a factor of 1.35. The inverters (0.71 to 0.74) and buf_1 (0.70) fall just outside that factor and stand in signoff/pending as 'tool:' rows.

## Decoder paths

Run `make paths` in the sample build. Yosys maps rtl/decoder.v onto inv_1, nand2_1, nor2_1, o21ai_1 and inv_4 loads, and four of the paths pass through o21ai_1 A1. OpenSTA and ngspice time all 32 paths (each input, each output and both input edges, side inputs held) within 10 %. The worst is +9.54 % (a1 fall to y_n[3] rise, 176.0 ps against 160.7 ps), and the median error is -2.8 %. OpenSTA wrote the SDF and read it back with no warning. The full table is in build/reports/paths_typ.md.

## Active load against capacitor load

Run: the sample build. Each figure is the median (and range) over all training points of active-load delay or slew over capacitor-load delay or slew at equal h.

| cell | delay | slew |
|---|---|---|
| sg13g2_inv_1 | 0.867 (0.744 to 0.916) | 1.050 (0.771 to 1.304) |
| sg13g2_inv_8 | 0.862 (0.742 to 0.903) | 1.051 (0.761 to 1.306) |
| sg13g2_o21ai_1 | 0.860 (0.749 to 0.947) | 1.160 (0.801 to 1.288) |
| sg13g2_nand2_1 | 0.865 (0.751 to 0.939) | 1.107 (0.815 to 1.301) |
| sg13g2_nor2_1 | 0.867 (0.746 to 0.938) | 1.113 (0.783 to 1.278) |
| sg13g2_buf_1 | 0.889 (0.764 to 0.976) | 0.964 (0.801 to 1.276) |
| sg13g2_xnor2_1 | 0.869 (0.758 to 0.980) | 1.153 (0.827 to 1.274) |
| sg13g2_ebufn_2 | 0.903 (0.763 to 1.000) | 1.000 (0.813 to 1.275) |

A real gate load is about 13 % faster than its charge-over-swing capacitor, and its output slew is up to 30 % slower where the load inverters switch inside the output edge.

## Three-state second measures

Run: the sample build, ebufn_2.

- Z capacitance with TE_B high: 5.110 fF rise and 4.894 fF fall by charge over swing, 4.868 fF from the time constant of charging through 10 kOhm.
- Disable delay at 0.1 ns: cell_rise (0 to Z) is 72.55 ps against the hold source and 78.02 ps through a 2 kOhm resistor to the hold level, less 23.53 ps of RC. cell_fall (1 to Z) is 83.83 ps and 77.51 ps, less 22.54 ps.

## Error histograms

Run: `make histograms` after the sign-off run of the sample build, written to build/reports/hist_kit.png and hist_unseen.png. Each figure gives the number of table entries or points, then the median and worst of the absolute error.

| class | against the kit, delay | against the kit, slew | unseen points, delay | unseen points, slew |
|---|---|---|---|---|
| negative_unate | 4174, 4.87 %, 48.92 % | 4174, 5.45 %, 41.87 % | 312, 0.09 %, 1.72 % | 312, 0.06 %, 3.08 % |
| positive_unate | 96, 2.36 %, 6.55 % | 96, 3.28 %, 11.42 % | 48, 0.02 %, 0.20 % | 48, 0.05 %, 0.60 % |
| non_unate groups | 864, 1.80 %, 17.52 % | 864, 1.46 %, 11.64 % | 96, 0.05 %, 1.16 % | 96, 0.06 %, 2.22 % |
| three_state_enable, three_state_disable | none in the library | none in the library | none in the library | none in the library |

The kit's tables run from 1 fF and to 2.5 ns, beyond our grids (C(1) to C(100), 0.02 to 1.2 ns). signoff compares them where both are defined.

## Timing

- One ngspice point (two transients, one per edge, at the adaptive step cap) takes about 0.19 s on one core. A vector is 19 slews by 13 load ratios on the capacitor and 25 on the active load, 722 points, about 2.3 minutes.
- The sample build (10 cells, 21 vectors) took 34 minutes on six cores with 88 minutes of user time, of which the fits took 5 minutes of wall time at the end.
- make unseen took 1 minute and make paths 1 minute on the same cores. signoff took 3 minutes, with both faults.
- The whole first release holds 48 vectors, about 110 core-minutes of sweeps. CI therefore builds the sample.
- CI on two cores (`env HOME= taskset -c 0,1 bash .ci/run` on a clean clone at commit 56adfa3, with a second CI run on two other cores at the same time): make check took 3,235 s, the whole script 53 min 55 s, with 98 minutes of user time. That is within the specification's 60 minutes but past the plan's 45, with the sample already in place. The longest cells were o21ai_1 and xnor2_1 (2,755 s each, bench and fit) and ebufn_2 (2,145 s).
- One a221oi_1 session: the capacitor sweep (21 vectors, 5,187 points) took 33 minutes on one core of the loaded machine, in a `gale run` of all 12 cells with the sweep deck of commit b8bc7d1. Its active sweep (9,975 points) had not finished after 98 minutes and was stopped, so no a221oi_1 or mux2_1 figure is given here.

## First cells at typ (earlier run)

CI run at commit 33fbea3, before the extra slews and the step rule: inv_1 and o21ai_1 passed logic, arcs (52 of 52 items) and reference, with a kit median of 4.85 %. The o21ai_1 slew item B1 rising with A1&!A2 came within 2 % of its bound (71.0 ps against 74.7 ps). That led to the findings B1, B3 and B4 of doc/design_review.rst.

## Reader against the kit

Run `gale compare-logic` (make kit-logic) at commit 33fbea3. All 12 first-release cells give the functions of the cell table, and a truth-table comparison with the function and three_state strings of the kit's typ Liberty found no difference. xnor2_1 is written (A*B)+(!A*!B) where the kit writes !(A^B), and mux2_1 orders its terms differently. Both are equal to the kit's strings on every vector.

## Confirmation transients

Run `gale confirm` (make confirm) at commit 33fbea3. All 48 sensitising vectors of the 12 cells pass. Each output came within 10 % of the expected rail after both input edges, and both ebufn_2 disable vectors brought the hold current from 110.8 and 64.5 uA to below 16 nA.

## Arcs against the kit

Run `gale compare-arcs` (make report) at commit 33fbea3, written to build/reports/arcs_vs_kit.md.

- Senses and timing types agree on every group that both libraries have.
- GALE writes one group per sensitising vector with its when string. The kit writes a single-vector arc without a when (17 groups in o21ai_1, a221oi_1, mux2_1, ebufn_2, nand2_1 and nor2_1). It also covers the other vectors of o21ai_1 B1 and a221oi_1 C1 with one default group.
- Kit oddities: a default group beside conditional groups in 9 arcs (o21ai_1 B1, a221oi_1 A1 to C1, mux2_1 S, xnor2_1 A and B), and an ebufn_2 disable group whose transition tables equal its delays.

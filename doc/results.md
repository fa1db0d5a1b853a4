# Results

Each section names the run that made its figures. "The CI build" is `env HOME= CI=true taskset -c 0,1 bash .ci/run` on a clean clone at commit 5e898ff, which characterises all 12 first-release cells on two cores. It ran while other runs used six other cores of the machine.

## Library at typ

| cell | Liberty grid | file bytes | worst signoff arcs item (share of the 5 % or 2 ps bound) | fit worst in-sample, capacitor and active load | worst unseen point, capacitor and active load (share of the bound) | step error |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 14 x 16 | 8,891 | 0.79 %, slew fall between points (0.16) | 3.23 % / 1.55 ps, 2.87 % / 7.80 ps | 0.41, 0.49 | 0.274 % |
| sg13g2_inv_2 | 12 x 16 | 7,957 | 1.36 %, slew fall between points (0.27) | as inv_1, one family fit | 0.34, 0.33 | 0.273 % |
| sg13g2_inv_4 | 12 x 16 | 7,976 | 0.91 %, delay fall (0.18) | as inv_1, one family fit | 0.18, 0.40 | 0.288 % |
| sg13g2_inv_8 | 14 x 14 | 8,065 | 2.61 %, slew fall (0.24) | as inv_1, one family fit | 0.62, 0.44 | 0.272 % |
| sg13g2_o21ai_1 | 14 x 12 | 28,803 | 1.57 %, B1 slew rise with A1&!A2 (0.31) | 3.38 % / 2.60 ps, 2.78 % / 2.13 ps | 0.59, 0.40 | 0.277 % |
| sg13g2_a221oi_1, left out | 7 x 8 | 47,081 | not in the library | 3.23 % / 1.62 ps, 2.69 % / 1.48 ps | 0.56, 0.36 | 0.271 % |
| sg13g2_mux2_1 | 7 x 8 | 15,132 | 1.54 %, A1 slew fall with A0&S (0.31) | 2.77 % / 0.92 ps, 2.37 % / 6.58 ps | 0.30, 0.46 | 0.179 % |
| sg13g2_xnor2_1 | 12 x 10 | 17,875 | 0.93 %, B slew rise with !A between points (0.19) | 2.38 % / 2.43 ps, 2.34 % / 1.59 ps | 0.44, 0.33 | 0.297 % |
| sg13g2_ebufn_2, left out | 12 x 10 | 17,169 | not in the library | 39.09 % / 32.77 ps (disable cell_fall) | 3.34, 4.65 (disable cell_fall) | 0.179 % |
| sg13g2_nand2_1 | 15 x 12 | 13,556 | 1.92 %, B slew rise with A (0.38) | 2.87 % / 1.91 ps, 2.69 % / 7.46 ps | 0.23, 0.33 | 0.272 % |
| sg13g2_nor2_1 | 14 x 13 | 13,549 | 2.11 %, B slew fall with !A (0.42) | 3.26 % / 1.59 ps, 2.58 % / 1.36 ps | 0.59, 0.33 | 0.295 % |
| sg13g2_buf_1 | 8 x 7 | 3,931 | 0.79 %, slew rise (0.16) | 4.09 % / 0.88 ps, 2.42 % / 6.69 ps | 0.19, 0.26 | 0.191 % |

- signoff passed logic (10 of 10), reference, rebuilt (3 of 3), faults (2 of 2) and every delay and slew item of arcs (204 items). The kit median error (kit_median_error_typ_plain_pct) was 3.75 %, against the specification's 25 %.
- The five capacitance items that signoff fails (the inverters and buf_1) are discussed under pin capacitance below.
- sg13g2_a221oi_1 goes through every step but is left out of the library, because its 84 tables miss the interpolation share by 3.12 times in the 50 KB cell file (finding B10). sg13g2_ebufn_2 is left out for its disable delay (finding B7).
- The in-sample figures are the worst training point of each load kind against the design target of 2 % or 1 ps. No region was pruned.
- The unseen points of every cell in the library lie within the bound, and within the design target of 2.5 % or 1 ps except inv_8 (1.23 times), o21ai_1 (1.19) and nor2_1 (1.18).
- The step error is the worst delay or slew on the fastest slew (0.02 ns) over all 13 capacitor loads, for the first vector of each arc, against a step rule five times finer.

## Timing

- CI on two cores (the CI build): make check took 2,326 s and the whole script 39 minutes, within the plan's 45. The characterisation (`gale run`) took 1,974 s of it, against a total of about 3,700 core-seconds of jobs.
- The longest chain of jobs was sg13g2_a221oi_1: its active sweep (905 s, 10,000 points), then its checks, which the cost estimate placed late (ended at 1,526 s), then its fit (207 s, ended at 1,922 s). The bench jobs ended at 1,718 s, and the last fit (the inverter family) at 1,974 s.
- The fits of all 12 cells took 489 core-seconds in the CI build, and 419 core-seconds in `gale run` of all 12 cells on eight busy cores at commit 419a943. The run summary (build/reports/run_typ.md) gives each fit's time. Before the fit was made faster (MINPACK called directly, one exp a term, a region's search ending at the first start that meets the target) the same run took 1,880 core-seconds, with 719 s for a221oi_1 alone.
- `make bench` at commit 419a943 (the sweep deck on sg13g2_a221oi_1 A1->Y when A2&!B1&!B2&!C1, capacitor load, 19 slews by 13 loads, 247 points, in a fresh folder): 21.97 ngspice CPU seconds, 11.24 points per CPU second, and a step error of 0.240 % (cell_fall at 0.02 ns, h 14.68) against the rule five times finer. It ran while seven other ngspice runs used the rest of the machine.
- The same 247 points with the deck before this change (commit a91b325, `alterparam` and `reset`, a window of six times the previous point's larger of delay and slew) against the new deck, timed as whole processes in turn, three runs each after a warm-up, in one session on one machine with one other run active: the old deck took a median 78.6 CPU seconds and the new one 21.7, a median ratio of 0.276 (0.215 to 0.288), 3.6 times faster.
- The rest of make check (unit tests, confirmation, the arc reports, make unseen, make paths, signoff with both faults and the histograms) took 352 s in the CI build.

## Pin capacitance

Each input's Liberty capacitance is the capacitor that gives an sg13g2_inv_1 driver the same delay as the pin itself (decks/pin_equivalent.sp). It comes out at 0.70 to 0.78 of charge over swing. The reason is that charge over swing counts the Miller charge that the pin draws when its own output switches, and most of it comes after the driving gate's 50 % point.

With charge over swing in the Liberty, 22 of the 32 decoder paths read 10 to 27 % slow against ngspice (probe run on the same cells before the change). With the delay-equivalent value, all 32 are within 10 %. signoff holds pin capacitance to charge over swing within a factor of 1.35. The inverters (0.71 to 0.74) and buf_1 (0.70) fall just outside that factor and stand in signoff/pending as 'tool:' rows.

## Decoder paths

Run `make paths` in the CI build. Yosys maps rtl/decoder.v onto inv_1, nand2_1, nor2_1, o21ai_1 and inv_4 loads, and four of the paths pass through o21ai_1 A1. OpenSTA and ngspice time all 32 paths (each input, each output and both input edges, side inputs held) within 10 %. The worst is +9.54 % (a1 fall to y_n[3] rise, 176.0 ps against 160.7 ps), and the median error is -2.8 %. OpenSTA wrote the SDF and read it back with no warning. The full table is in build/reports/paths_typ.md.

## Active load against capacitor load

Run: the CI build. Each figure is the median (and range) over all training points of active-load delay or slew over capacitor-load delay or slew at equal h.

| cell | delay | slew |
|---|---|---|
| sg13g2_inv_1 | 0.867 (0.743 to 0.916) | 1.050 (0.771 to 1.304) |
| sg13g2_inv_8 | 0.862 (0.741 to 0.903) | 1.051 (0.761 to 1.306) |
| sg13g2_o21ai_1 | 0.860 (0.749 to 0.947) | 1.159 (0.801 to 1.289) |
| sg13g2_a221oi_1 | 0.867 (0.746 to 0.961) | 1.168 (0.793 to 1.275) |
| sg13g2_mux2_1 | 0.913 (0.785 to 0.987) | 0.971 (0.840 to 1.280) |
| sg13g2_nand2_1 | 0.865 (0.750 to 0.939) | 1.108 (0.815 to 1.301) |
| sg13g2_nor2_1 | 0.867 (0.745 to 0.938) | 1.113 (0.783 to 1.278) |
| sg13g2_buf_1 | 0.889 (0.765 to 0.976) | 0.964 (0.801 to 1.276) |
| sg13g2_xnor2_1 | 0.869 (0.758 to 0.980) | 1.153 (0.827 to 1.274) |
| sg13g2_ebufn_2 | 0.902 (0.741 to 1.000) | 1.000 (0.813 to 1.276) |

A real gate load is about 13 % faster than its charge-over-swing capacitor, and its output slew is up to 30 % slower where the load inverters switch inside the output edge.

## Three-state second measures

Run: the CI build, ebufn_2.

- Z capacitance with TE_B high: 5.110 fF rise and 4.894 fF fall by charge over swing, 4.868 fF from the time constant of charging through 10 kOhm.
- Disable delay at 0.1 ns: cell_rise (0 to Z) is 72.55 ps against the hold source and 78.02 ps through a 2 kOhm resistor to the hold level, less 23.53 ps of RC. cell_fall (1 to Z) is 83.83 ps and 77.51 ps, less 22.54 ps.

## Error histograms

Run: `make histograms` after the sign-off run of the CI build, written to build/reports/hist_kit.png and hist_unseen.png. Each figure gives the number of table entries or points, then the median and worst of the absolute error.

| class | against the kit, delay | against the kit, slew | unseen points, delay | unseen points, slew |
|---|---|---|---|---|
| negative_unate | 4376, 4.80 %, 48.94 % | 4376, 5.35 %, 41.87 % | 312, 0.15 %, 1.70 % | 312, 0.07 %, 3.08 % |
| positive_unate | 488, 2.06 %, 13.36 % | 488, 2.65 %, 29.03 % | 120, 0.13 %, 0.45 % | 120, 0.06 %, 1.50 % |
| non_unate groups | 1060, 1.62 %, 17.46 % | 1060, 1.55 %, 11.64 % | 144, 0.14 %, 1.16 % | 144, 0.06 %, 2.22 % |
| three_state_enable, three_state_disable | none in the library | none in the library | none in the library | none in the library |

The kit's tables run from 1 fF and to 2.5 ns, beyond our grids (C(1) to C(100), 0.02 to 1.2 ns). signoff compares them where both are defined.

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

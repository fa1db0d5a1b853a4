# Results

Each table names the run that made it. "CI run" means `env HOME= taskset -c 0,1 bash .ci/run` on a clean clone, which runs `make check` on two cores.

## First cells at typ

CI run at commit 33fbea3 (make check took 354 s, the whole script 5 min 55 s on two cores).

| cell | Liberty grid | file bytes | worst signoff arcs error | fit worst in-sample point |
|---|---|---|---|---|
| sg13g2_inv_1 | 14 x 14 | 8,060 | 0.97 % (slew, A rising, between points), 0.19 of the bound | 2.92 % / 1.78 ps (A fall_transition) |
| sg13g2_o21ai_1 | 14 x 13 | 31,066 | 4.87 % (slew, B1 rising with A1&!A2, between points, 71.0 ps against 74.7 ps), 0.98 of the bound | 2.91 % / 2.15 ps (B1 rise_transition) |

`signoff run` passed logic, arcs (52 of 52 items) and reference for both cells. The kit median error (kit_median_error_typ_plain_pct) was 4.85 %, against the specification's 25 %. The bound of an arcs item is 5 % or 2 ps.

The o21ai_1 slew item came within 2 % of its bound. Its training sweep used a fixed 10 ps step cap, which was later measured to be off by up to 6 % on edges of 16 ps (see the step error below).

## Reader against the kit

Run `gale compare-logic` (make kit-logic) at commit 33fbea3. All 12 first-release cells give the functions of the cell table, and a truth-table comparison with the function and three_state strings of the kit's typ Liberty found no difference. xnor2_1 is written (A*B)+(!A*!B) where the kit writes !(A^B), and mux2_1 orders its terms differently. Both are equal to the kit's strings on every vector.

## Confirmation transients

Run `gale confirm` (make confirm) at commit 33fbea3. All 48 sensitising vectors of the 12 cells pass. Each output came within 10 % of the expected rail after both input edges, and both ebufn_2 disable vectors brought the hold current from 110.8 and 64.5 uA to below 16 nA.

## Arcs against the kit

Run `gale compare-arcs` (make report) at commit 33fbea3, written to build/reports/arcs_vs_kit.md.

- Senses and timing types agree on every group that both libraries have.
- GALE writes one group per sensitising vector with its when string. The kit writes a single-vector arc without a when (17 groups in o21ai_1, a221oi_1, mux2_1, ebufn_2, nand2_1 and nor2_1). It also covers the other vectors of o21ai_1 B1 and a221oi_1 C1 with one default group.
- Kit oddities: a default group beside conditional groups in 9 arcs (o21ai_1 B1, a221oi_1 A1 to C1, mux2_1 S, xnor2_1 A and B), and an ebufn_2 disable group whose transition tables equal its delays.

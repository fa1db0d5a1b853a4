# Results

Each section names the run that made its figures. "The CI build" is `env HOME= CI=true taskset -c 0,1 bash .ci/run` on a clean clone at commit 11ce657, which characterises all 12 first-release cells on two cores, with the light loads, ebufn_2 in the library and CharLib as a peer. The machine ran little else during it: a few runs of one or two cores, about a minute each, on other cores. The same script at commit baf82f9, on a machine that ran nothing else, gave every figure of this page again to the last digit, and only its times differ (see Timing). Earlier figures, named where they stand, come from "the first CI build" at commit 5e898ff, before the light loads.

## Library at typ

| cell | Liberty grid | file bytes | worst signoff arcs item (share of the 5 % or 2 ps bound) | fit worst in-sample, capacitor and active load | worst unseen point, capacitor and active load (share of the bound) | step error |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 15 x 16 | 9,405 | 0.91 %, slew fall between points (0.18) | 3.23 % / 1.55 ps, 2.87 % / 7.80 ps | 0.53, 0.20 | 0.274 % |
| sg13g2_inv_2 | 14 x 16 | 8,986 | 1.44 %, delay fall between points (0.26) | as inv_1, one family fit | 0.28, 0.22 | 0.273 % |
| sg13g2_inv_4 | 13 x 17 | 8,954 | 1.06 %, slew rise between points (0.21) | as inv_1, one family fit | 0.26, 0.16 | 0.273 % |
| sg13g2_inv_8 | 14 x 16 | 9,119 | 0.97 %, delay rise between points (0.19) | as inv_1, one family fit | 0.20, 0.19 | 0.272 % |
| sg13g2_o21ai_1 | 15 x 14 | 35,086 | 1.76 %, B1 slew rise with A1&!A2 (0.35) | 3.20 % / 1.83 ps, 4.09 % / 1.47 ps | 0.54, 0.47 | 0.277 % |
| sg13g2_a221oi_1, left out | 7 x 8 | 47,293 | not in the library | 3.23 % / 1.62 ps, 2.71 % / 1.51 ps | 0.39, 0.47 | 0.271 % |
| sg13g2_mux2_1 | 8 x 8 | 16,648 | 1.31 %, A0 slew rise with A1&!S between points (0.26) | 2.64 % / 0.98 ps, 2.37 % / 6.58 ps | 0.48, 0.55 | 0.224 % |
| sg13g2_xnor2_1 | 12 x 11 | 19,339 | 1.88 %, B slew rise with !A between points (0.38) | 2.43 % / 1.77 ps, 2.36 % / 1.50 ps | 0.44, 0.31 | 0.297 % |
| sg13g2_ebufn_2, now left out | 13 x 15 | 24,534 | 4.28 %, TE_B enable delay fall between points (0.86) | 5.72 % / 1.57 ps (disable cell_fall) | 0.33, 0.43 | 0.179 % |
| sg13g2_nand2_1 | 14 x 16 | 16,017 | 1.71 %, A slew fall with B between points (0.34) | 2.87 % / 1.91 ps, 2.69 % / 7.46 ps | 0.41, 0.27 | 0.272 % |
| sg13g2_nor2_1 | 13 x 17 | 15,865 | 1.43 %, B delay rise with !A between points (0.29) | 3.26 % / 1.59 ps, 2.58 % / 1.36 ps | 0.51, 0.42 | 0.295 % |
| sg13g2_buf_1 | 9 x 8 | 4,421 | 0.53 %, slew rise (0.11) | 4.42 % / 0.75 ps, 2.42 % / 6.69 ps | 0.33, 0.18 | 0.191 % |

- signoff passed logic (11 of 11), reference, rebuilt (4 of 4), faults (2 of 2) and 201 of the 208 delay and slew items of arcs. The kit median error (kit_median_error_typ_plain_pct) was 4.10 %, against the specification's 25 %.
- The seven arcs items that fail are ebufn_2's, on tables of Z, where signoff simulates the index value as the external capacitor (see three-state output below). They stand in signoff/pending as 'tool:' rows.
- sg13g2_ebufn_2 was in the library of this build. It is now left out, because two of them on a lightly loaded bus miss the path bound (Three-state output, Light bus).
- sg13g2_a221oi_1 goes through every step but is left out of the library, because its 84 tables miss the interpolation share by 3.41 times in the 50 KB cell file (finding B10).
- The in-sample figures are the worst training point of each load kind against the design target of 2 % or 1 ps. No region was pruned.
- Every unseen point lies within the bound, the worst at 0.55 of it. Against the design target of 2.5 % or 1 ps, the worst are inv_1 (1.07), o21ai_1 (1.08), mux2_1 (1.10) and nor2_1 (1.02).
- The step error is the worst delay or slew on the fastest slew (0.02 ns) over all capacitor loads, for the first vector of each arc, against a step rule five times finer.

## Liberty grids and remedies

Each cell file declares a template for each related pin and table (cell_rise, rise_transition, cell_fall, fall_transition). Each template grows one point at a time from 5 by 5, at the geometric middle of its worst interval, until its tables interpolate the model within 1.5 % or 0.6 ps (finding B10), or within each table's own allowance in the second and third remedies. The survey reads every interval at its geometric middle and at 15 points evenly spaced on a straight and on a log scale, along both edges and across each cell, and it reads the table values as the file writes them. A removal pass then tries each inner point in turn, from the one whose neighbouring cells read best, and keeps it out where every table of its template still meets. Last, every grid is read again at 32 steps of both kinds, and a template that this reading puts past its share grows on at it.

Index values are placed where 4 significant digits write them exactly, so the tables are evaluated at the written index. Table values carry 4 significant digits but never a digit finer than 0.1 ps in the library's time unit. Templates with the same indices are declared once, and template names leave out the cell prefix or suffix that the kit description names (library.cell_affixes).

Run: `make liberty`, then `gale --kit sky130hd liberty` and `gale --kit asap7 liberty` on each CI sample, with the code of commit 4bc9935, from the models that `make check` wrote in the work tree at commit 4bcf39a. The benches and the fit have not changed since commit 2c4168b. The release-only cells come from `gale run --active ""` at commit cf9e5c3 in a clone, whose Liberty step was then run again with the code of commit 4bc9935. "Templates" counts the templates of the cell and those declared after identical ones are merged.

| kit | cell | templates, declared | largest grid | bytes | worst share, survey | read at 32 steps | remedy |
|---|---|---|---|---|---|---|---|
| IHP | inv_1 | 4, 4 | 14 x 14 | 8,064 | 0.994 | 0.994 | grids of their own |
| IHP | inv_2 | 4, 4 | 13 x 15 | 8,156 | 0.995 | 0.995 | grids of their own |
| IHP | inv_4 | 4, 4 | 14 x 15 | 8,564 | 0.993 | 0.993 | grids of their own |
| IHP | inv_8 | 4, 4 | 14 x 15 | 8,833 | 0.992 | 0.992 | grids of their own |
| IHP | o21ai_1 | 12, 12 | 13 x 14 | 25,522 | 0.998 | 0.998 | grids of their own |
| IHP | a221oi_1 | 20, 15 | 10 x 9 | 49,087 | 0.988 of its allowance | 0.988 | merged timing groups |
| IHP | mux2_1 (release) | 12, 7 | 8 x 7 | 13,986 | 0.986 | 0.986 | grids of their own |
| IHP | xnor2_1 (release) | 8, 8 | 10 x 9 | 14,982 | 1.000 | 1.000 | grids of their own |
| IHP | ebufn_2 | 8, 8 | 13 x 14 | 13,152 | 0.981 | 0.981 | grids of their own |
| IHP | nand2_1 | 8, 8 | 14 x 12 | 12,780 | 1.000 | 1.000 | grids of their own |
| IHP | nor2_1 | 8, 8 | 11 x 15 | 12,122 | 0.997 | 0.997 | grids of their own |
| IHP | buf_1 | 4, 3 | 9 x 4 | 3,620 | 0.992 | 0.992 | grids of their own |
| sky130 | inv_1 | 4, 4 | 17 x 17 | 9,976 | 0.987 | 0.987 | grids of their own |
| sky130 | inv_2 | 4, 4 | 14 x 22 | 9,984 | 0.998 | 0.998 | grids of their own |
| sky130 | inv_4 | 4, 4 | 16 x 20 | 10,092 | 0.955 | 0.955 | grids of their own |
| sky130 | inv_8 | 4, 4 | 17 x 20 | 10,240 | 0.989 | 0.989 | grids of their own |
| sky130 | o21ai_1 | 12, 11 | 18 x 18 | 31,486 | 0.991 | 0.991 | grids of their own |
| sky130 | a221oi_1 (release), left out | 20, 18 | 17 x 18 | 70,768 past the 50,000 | 0.986 of its allowance | 0.986 | merged timing groups |
| sky130 | mux2_1 (release) | 12, 8 | 8 x 9 | 15,189 | 0.998 | 0.998 | grids of their own |
| sky130 | xnor2_1 (release) | 8, 8 | 14 x 15 | 18,583 | 0.995 | 0.995 | grids of their own |
| sky130 | ebufn_2 | 8, 8 | 10 x 11 | 12,750 | 0.993 | 0.993 | grids of their own |
| sky130 | nand2_1 | 8, 8 | 16 x 16 | 14,533 | 0.992 | 0.992 | grids of their own |
| sky130 | nor2_1 | 8, 8 | 16 x 17 | 14,516 | 0.985 | 0.985 | grids of their own |
| sky130 | buf_1 | 4, 4 | 12 x 5 | 4,519 | 0.882 | 0.882 | grids of their own |
| ASAP7 | INVx1 | 4, 4 | 8 x 13 | 4,796 | 0.998 | 0.998 | grids of their own |
| ASAP7 | INVx2 | 4, 3 | 8 x 13 | 4,614 | 0.961 | 0.961 | grids of their own |
| ASAP7 | INVx4 | 4, 3 | 8 x 13 | 4,630 | 0.992 | 0.992 | grids of their own |
| ASAP7 | INVx8 | 4, 4 | 10 x 13 | 5,177 | 0.997 | 0.997 | grids of their own |
| ASAP7 | OAI21xp5 | 12, 11 | 9 x 13 | 15,406 | 0.995 | 0.995 | grids of their own |
| ASAP7 | AOI221xp5 (release) | 20, 13 | 8 x 11 | 43,382 | 0.986 | 0.986 | grids of their own |
| ASAP7 | XNOR2xp5 (release) | 8, 8 | 7 x 10 | 10,263 | 0.992 | 0.992 | grids of their own |
| ASAP7 | NAND2xp5 | 8, 8 | 9 x 10 | 7,753 | 0.996 | 0.996 | grids of their own |
| ASAP7 | NOR2xp33 | 8, 8 | 9 x 9 | 7,478 | 0.979 | 0.979 | grids of their own |
| ASAP7 | BUFx2 | 4, 4 | 7 x 6 | 3,286 | 0.974 | 0.974 | grids of their own |

- sg13g2_a221oi_1 meets within 50 KB with the third remedy, the C1 vectors 5 and 7 (!A1&A2&B1&!B2 and A1&!A2&!B1&B2) merged, and is in the library. signoff passed all 160 of its arcs items, the worst at 0.42 of the bound (C1 slew fall with !A1&!A2&!B1&!B2 between points, 240.5 ps against 245.7 ps), in `signoff run signoff/gale.toml` on the IHP sample, which ended in SIGNOFF OPEN on the nine 'tool:' rows of ebufn_2.
- sky130_fd_sc_hd__a221oi_1 would meet at 70,768 bytes with the same remedy. Of those, 920 are the library header, 5,215 the 18 templates declared, 54,376 the 7,471 table values and 10,257 the timing groups' other lines. It stays out of the library, and its pending row gives these figures.
- Before the check at 32 steps could grow a grid, the survey of 16 steps on both scales left IHP o21ai_1 at 1.001 at 32 steps (A2 cell_fall near 0.20 ns and h 0.70, and 1.0014 at 128 steps). A survey of 16 straight steps alone left IHP inv_1 at 1.004 and sky130 buf_1 at 1.139 (A cell_rise at 1.5 ns, between h = 2 and 100 after the removal pass had taken out the load points between them).
- The nine ebufn_2 and eleven sky130 ebufn_2 arcs items that fail on the new grids are tables of Z, where signoff simulates the index value as the external capacitor. Each 'tool:' row gives the table, signoff's ngspice and the model at signoff's load as external capacitance, which came within 1.9 % of signoff's ngspice on every item.

### Savings

`.venv/bin/python doc/tools/liberty_savings.py sg13g2_a221oi_1 sg13g2_o21ai_1` at commit 4bc9935 writes each cell again with one saving after another, on the models above. The first row is the writer as it was before this work, with the geometric middle alone as its survey. "Bytes to meet" is the file of the last remedy tried with every table within its allowance.

| saving added | a221oi_1, merged timing groups: bytes to meet | within 50 KB | read at 32 steps | o21ai_1, grids of their own: bytes | read at 32 steps |
|---|---|---|---|---|---|
| the writer before this work: geometric middles only, a template for each pin and delay or slew, full names, index at 6 digits, values at 4 digits | 54,813 | no | 1.007 | 26,574 | 1.063 |
| dense survey and the check at 32 steps | 55,822 | no | 0.999 | 28,764 | 0.998 |
| a template for each related pin and table | 53,983 | no | 0.985 | 28,005 | 0.998 |
| removal pass | 52,347 | no | 0.991 | 26,775 | 0.998 |
| index at 4 significant digits | 51,726 | no | 0.992 | 26,363 | 0.995 |
| values never finer than 0.1 ps | 51,067 | no | 0.988 | 25,746 | 0.998 |
| short template names | 50,367 | no | 0.988 | 25,522 | 0.998 |
| identical templates declared once | 49,087 | yes | 0.988 | 25,522 | 0.998 |
| golden-section insertion, 6 readings (not used) | 49,105 | yes | 0.980 | 25,388 | 0.980 |

- The survey of geometric middles alone passed both cells, while 32 steps read a221oi_1's tables at 1.007 and o21ai_1's at 1.063 of their share. With the dense survey and the check, the same layout costs a221oi_1 1,009 bytes more and o21ai_1 2,190.
- Each saving after that took 621 to 1,839 bytes off a221oi_1 and 0 to 1,230 off o21ai_1, and together they brought a221oi_1 to 49,087 bytes, 913 within the limit. Of those, 841 are the library header, 3,977 the 15 templates declared, 34,201 the 4,660 table values and 10,068 the timing groups' other lines.
- The golden-section insertion saved 134 bytes on o21ai_1 and none on a221oi_1 (18 bytes more), so the writer places each new point at the geometric middle.

### Grids at commit 7635808

Each cell file declares a template for each related pin and kind of table (delay, slew), and each template grows one point at a time from 5 by 5 until its own tables interpolate the model within 1.5 % or 0.6 ps (finding B10). The fit gained the rung 10x12, which splits the slew axis at every training slew below 0.1 ns (finding B15). Before: the CI sample build at commit 679bf42, one grid a cell. After: `make check` (the CI sample, four worker processes) on a copy of the working tree whose code and tests are those of commit 7635808; its signoff/pending and doc/samples came after the run, and the four sample files came out of it byte for byte.

| cell | before: grid | bytes | worst share | after: templates, largest grid | bytes | worst share |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 15 x 16 | 9,405 | 1.00 | 2, 15 x 14 | 8,960 | 0.90 |
| sg13g2_inv_2 | 14 x 16 | 8,986 | 0.98 | 2, 13 x 17 | 9,204 | 0.90 |
| sg13g2_inv_4 | 13 x 17 | 8,954 | 0.92 | 2, 13 x 16 | 8,562 | 0.97 |
| sg13g2_inv_8 | 14 x 16 | 9,119 | 0.96 | 2, 14 x 15 | 9,120 | 0.99 |
| sg13g2_o21ai_1 | 15 x 14 | 35,086 | 0.93 | 6, 13 x 14 | 26,404 | 1.00 |
| sg13g2_a221oi_1, left out | 7 x 8 | 47,293 | 3.41 | 10, 8 x 9 | 49,738 | 1.15 of its allowance |
| sg13g2_mux2_1 | 8 x 8 | 16,648 | 0.87 | 6, 8 x 7 | 15,680 | 0.98 |
| sg13g2_xnor2_1 | 12 x 11 | 19,339 | 0.92 | 4, 9 x 10 | 14,939 | 1.00 |
| sg13g2_ebufn_2 | 15 x 15 | 27,679 | 0.98 | 4, 15 x 14 | 17,471 | 0.99 |
| sg13g2_nand2_1 | 14 x 16 | 16,017 | 0.89 | 4, 12 x 16 | 14,504 | 0.98 |
| sg13g2_nor2_1 | 13 x 17 | 15,865 | 0.90 | 4, 12 x 14 | 13,553 | 1.00 |
| sg13g2_buf_1 | 9 x 8 | 4,421 | 0.89 | 2, 6 x 8 | 3,909 | 0.98 |

- Every cell but a221oi_1 meets the fixed share with grids of their own, and nine of the eleven files are smaller. inv_2 grew by 218 bytes and inv_8 by 1 byte. The worst share of each cell stays within its limit of 1, but rose in nine cells, because each template now stops as soon as its own worst table is within the share.
- signoff's worst arcs item of each cell came to 0.12 to 0.29 of the bound (0.11 to 0.38 before), ebufn_2's 'tool:' items aside. Its median against the kit's tables moved from 4.11 % to 4.77 %.
- The disable scan of ebufn_2 on the new Liberty came to 0.52 of the bound (1 to Z at 0.03625 ns), as before.

a221oi_1 tries the three remedies in the plan's order. Each allowance is what the bound of 5 % or 2 ps leaves after the table's own worst in-sample fit error (as a share of the bound), 0.5 % for the step and 0.5 % of margin, at most twice the fixed share. Its tables' allowances run from 1.33 to 2.0 times the fixed share. "Would meet at" is the same remedy run on without the size limit.

| remedy | worst table against its allowance at 50 KB | bytes | would meet at |
|---|---|---|---|
| grids of their own | 1.99 (C1 vector 1 cell_fall at 1.2 ns, h 51.75) | 49,846 | 93,995 bytes |
| each table's own allowance | 1.31 (C1 vector 0 cell_fall at 1.2 ns, h 51.75) | 49,433 | 57,670 bytes |
| merged vectors, one pair of C1 (5 and 7, within 0.00 of the fit share) | 1.15 (C1 vector 1 rise_transition at 0.334 ns, h 0.99) | 49,738 | 54,775 bytes |

No other pair of vectors of one pin agrees within the fit share. The closest pairs of A1 and A2 differ by 6.9 times it, of B1 and B2 by 7.8 times, and of the other C1 vectors by 2.2 times. So at that commit a221oi_1 stayed out of the library, listed in signoff/pending with these figures, as finding E4 expected.

## CI sample and budget

CI builds a fixed sample of each kit, written in the Makefile and in each CI configuration's cell list, never chosen by the machine or its load. It holds what the specification asks of CI: on every kit the decoder's cells characterised afresh on the capacitor load, with ebufn_2 where the kit has it and the kit's buffer, their unseen points, the paths of make paths' PATH_DESIGNS (the decoder at every side vector on every kit, decoder_driven on IHP and sky130, the adder and adder_driven on IHP, light_load, ebufn and ebufn_bus), the reader, arc and confirmation checks and the sign-off runs with their faults, and on IHP also the active loads and the propagation of the decoder's cells. `make release` builds every cell and vector of the three kits on every load kind, and the release configurations (signoff/gale-release.toml, gale-sky130-release.toml and gale-asap7-release.toml) judge the whole lists.

| kit | capacitor load in CI | active loads in CI, one vector for each input pin and sense | built by `make release` alone |
|---|---|---|---|
| IHP | inv_1, inv_2, inv_4, inv_8, o21ai_1, ebufn_2, nand2_1, nor2_1, buf_1 | the inverter family (fitted as one arc), nand2_1, nor2_1, o21ai_1: the cells that IHP's make propagation maps the decoder and the adder onto | a221oi_1 with make paths' a221oi design, mux2_1, xnor2_1, and every vector of every cell on both active loads |
| sky130 | inv_1, inv_2, inv_4, inv_8, o21ai_1, ebufn_2, nand2_1, nor2_1, buf_1 | none | a221oi_1 (left out of the library), mux2_1, xnor2_1, every vector on both active loads, their active unseen points, make propagation, and the adder and adder_driven paths |
| ASAP7 | INVx1, INVx2, INVx4, INVx8, OAI21xp5, NAND2xp5, NOR2xp33, BUFx2 | none | AOI221xp5, XNOR2xp5, every vector on both active loads, their active unseen points, make propagation, and the adder, adder_driven and decoder_driven paths |

sky130 a221oi_1 stays in the CI configuration's cell list although CI does not build it. Its pending row leaves it out of the library under the configuration's name, which the release configuration shares, and signoff fails a pending row under which nothing fails.

Each kit description names the lightest input pin of the library that GALE writes (kits/KIT.toml, library.lightest_pin): sg13g2_buf_1 A (1.922 fF), sky130_fd_sc_hd__mux2_1 A1 (0.856 fF) and NOR2xp33_ASAP7_75t_R B (0.2342 fF), each by its delay-equivalent value and the lightest of its kit's first-release set (ASAP7: of its CI sample, in the CI build of ba6b231). Every run benches that pin alone before any sweep and fails, naming both pins, if any pin that it benches is lighter. `make release` runs every first-release cell and so benches every pin. Once the whole sg13g2_stdcell library is built, the IHP pin becomes sg13g2_dlygate4sd1_1 A.

### One pool for the three kits

`make libs` runs the three kits' samples as one `gale run` with `--kit` given three times. Each kit and corner is a KitRun (gale/flow.py) whose jobs carry their kit and corner, and whose run folders are build/runs/KIT/CORNER/CELL/JOB (finding H4). Each worker that comes free takes the ready job of the first rank: each kit's named pin and c_in, then fits and Liberty, which end chains whose benches have run, then benches, those of the fit group with the largest bench cost (points times devices) first and within it the costliest. make unseen gives every cell of the three kits to one pool, the cells with the most points first, and make paths every design of the three kits that the run names, the decoders first. CI names decoder, light_load, ebufn and ebufn_bus (PATH_DESIGNS), and the a221oi design is reported as not named. A named design whose cell is not in the library fails make paths unless signoff/pending leaves the cell out (from commit 6ee0cd6; the runs of b975e70 below reported the a221oi design as a cell not in the library and passed over it). make propagation does the same for the kits of PROPAGATION_KITS, IHP alone in CI.

In the first eight-core run of the pool (commit a6138c8), benches went by their own cost alone, and the inverter family's many small jobs ran last: the family's fit (36 s) and Liberty (8 s) ended the pool at 269 s, 25 s after the other kits. Ranked by the cost of the whole fit group, the pool of commit b975e70 ended on ASAP7 BUFx2's capacitor sweep (96 s), whose cost estimate is a sixth of what it takes (ASAP7 library, Why BUFx2's active sweeps are slow), and its 2,063 core-seconds of jobs took 279 s on 8 cores, within 8 % of their core-seconds over eight. The estimate's seconds per unit, as the first run of the moved part (commit 0e47646, below) measured them on capacitor sweeps (median over each kit's cells), were 0.0088 on IHP, 0.0062 on sky130 and 0.0089 on ASAP7, close enough that the costs of the three kits are compared as they are, without a weight for each kit.

### Budget at commit ba6b231

Run: `env HOME=<empty folder> CI=true bash .ci/run` on a clean clone of commit ba6b231 (8 cores, alone on the machine), then `make bench` on one core of that build while the two-core run below used two others: 24.63 points per CPU second. The change added the adder's two designs (264 paths each, IHP), decoder_driven (IHP and sky130) and every side vector of the decoder to make paths, and the stage-equivalent measure (a copy of the pin's cell with a heavier fanout for large pins) to every pins job.

| step | 8 cores, wall | core-seconds |
|---|---|---|
| make test | 210 s | 312 |
| `gale run`, one pool | 413 s | 2,533 (2,063 at b975e70) |
| make unseen | 166 s | 291 |
| make paths, one pool | 116 s | 896 (172 at b975e70) |
| make propagation | 38 s | 63 |
| make check | 1,305 s (21.8 min) | 4,628 (3,013 at b975e70) |

The same script under `taskset -c 0,1` on another clean clone of ba6b231, with `make bench` on a third core for 47 s of it: rc 0, make check 2,243 s (37.4 min) and 4,002 core-seconds, of which `gale run` took 1,125 s, make unseen 139 s and make paths 393 s. The eight-core run is past the plan's 20 minutes by 1.8 and the two-core run within its 45; both are within the specification's 60.

### Budget at commit b975e70

Runs, each alone on the machine: `env HOME=<empty folder> CI=true bash .ci/run` on a clean clone of commit b975e70 (8 cores), and `env HOME=<empty folder> CI=true taskset -c 0,1 bash .ci/run` on another (two cores), each followed by `make bench` on the same cores. The clones had no copy of the shared folder beside them, so signoff's lock check was not applicable there; `signoff lock` in the work tree passed. Both runs passed (rc 0), with SIGNOFF OPEN for gale and gale-sky130 and SIGNOFF PASS for gale-asap7.

| run | make check, wall | make check, core-seconds | `make bench`, points per CPU second |
|---|---|---|---|
| 8 cores | 873 s (14.6 min) | 3,013 | 24.90 |
| two cores | 1,707 s (28.5 min) | 2,974 | 28.93 |

The core-seconds are the user and system seconds of every process that make check ran, which .ci/run prints with bash's `times`. Rows per kit, core-seconds then wall seconds (a pooled command gives one wall time for the three kits; each gale command prints its own wall and CPU seconds, the jobs come from each run summary, build/reports/run_TAG.md, and paths from each design's seconds in build/reports/paths_TAG.json):

On 8 cores (24.90 points per CPU second):

| row | IHP core-s | sky130 core-s | ASAP7 core-s | wall s of each command |
|---|---|---|---|---|
| reader against the kit's Liberty (make kit-logic) | 1 | 5 | 20 | 1, 5, 20 |
| confirmation transients (make confirm) | 35 | 52 | 9 | 15, 17, 4 |
| `gale run` jobs, one pool for the three kits | 824 | 590 | 649 | 280 (2,060 CPU s) |
| of them capacitor sweeps | 157 | 184 | 287 | |
| active and active_fo1 sweeps | 399 | in make release | in make release | |
| named pin, c_in, pins and checks | 67 | 286 | 333 | |
| fits | 129 | 36 | 7 | |
| Liberty | 71 | 83 | 21 | |
| longest chain, seconds | o21ai_1 active 63, fit 36, Liberty 19 | o21ai_1 capacitor 26, fit 16, Liberty 24 | BUFx2 capacitor 96, fit 0, Liberty 1 | |
| arcs against the kit (make report) | 1 | 7 | 22 | 1, 7, 22 |
| unseen points, one pool | | | | 104 (188 CPU s) |
| disable scan | 22 | 18 | no three-state cell | 21, 18 |
| paths, one pool: each design's own seconds | 40 (decoder 34) | 52 (decoder 35) | 79 (decoder 74) | 74 (172 CPU s) |
| propagation | 49 | in make release | in make release | 30 |
| sign-off run, CPU seconds of signoff and its tools | 74, of which the faults 42 s of wall time | 10 | 6 | 45, 3, 4 |
| unit tests (make test) | | | | 134 (197 CPU s) |
| the rest: the virtual environment, the merges, the histograms and make itself | | | | 66 (63 CPU s) |
| make check | | | | 873 (3,013 core-seconds) |

On two cores (28.93 points per CPU second):

| row | IHP core-s | sky130 core-s | ASAP7 core-s | wall s of each command |
|---|---|---|---|---|
| reader against the kit's Liberty (make kit-logic) | 1 | 5 | 20 | 1, 5, 20 |
| confirmation transients (make confirm) | 35 | 61 | 9 | 23, 36, 6 |
| `gale run` jobs, one pool for the three kits | 770 | 599 | 648 | 1,014 (2,018 CPU s) |
| of them capacitor sweeps | 150 | 190 | 294 | |
| active and active_fo1 sweeps | 349 | in make release | in make release | |
| named pin, c_in, pins and checks | 63 | 291 | 326 | |
| fits | 139 | 35 | 8 | |
| Liberty | 69 | 83 | 21 | |
| longest chain, seconds | o21ai_1 active 50, fit 38, Liberty 18 | ebufn_2 checks 68, fit 1, Liberty 3 | BUFx2 capacitor 100, fit 0, Liberty 0 | |
| arcs against the kit (make report) | 1 | 6 | 22 | 1, 6, 22 |
| unseen points, one pool | | | | 113 (178 CPU s) |
| disable scan | 21 | 17 | no three-state cell | 21, 17 |
| paths, one pool: each design's own seconds | 41 (decoder 35) | 52 (decoder 35) | 80 (decoder 74) | 109 (173 CPU s) |
| propagation | 48 | in make release | in make release | 30 |
| sign-off run, CPU seconds of signoff and its tools | 64, of which the faults 41 s of wall time | 6 | 5 | 46, 4, 4 |
| unit tests (make test) | | | | 159 (214 CPU s) |
| the rest: the virtual environment, the merges, the histograms and make itself | | | | 68 (68 CPU s) |
| make check | | | | 1,707 (2,974 core-seconds) |

make check met the targets of the plan's table alone on both: 14.6 minutes on 8 cores against 20, 28.5 minutes on two against 45, and about 3,000 core-seconds against 5,000. On two cores the pool's 2,017 core-seconds of jobs took 1,014 s, within 0.6 % of their core-seconds over two. The rate of `make bench` was 2.3 and 2.7 times the 10.86 points per CPU second of the two-core run at 05033ee, so at that run's rate the two-core run would take about 28.5 × 2.7 = 77 minutes if every row slowed alike, past the 45. The issue's figures at 60293d5 came from runs that shared the machine, so the rate of that run is not known. At 8 cores the rows that do not shrink with more cores are the unit tests (134 s, with the pool test of finding H4, which characterises IHP buf_1 at two corners and sky130 buf_1 twice), the reader and arc reports (56 s, ASAP7's 42 of them) and signoff with its faults (52 s). The pool of `gale run` is 280 s of the 873.

### The part that left CI

Run: on a clean clone of commit b975e70 on 8 cores, alone on the machine, `make libs CELLS=all` with ACTIVE the CI vectors and sg13g2_a221oi_1 whole, SKY130_ACTIVE and ASAP7_ACTIVE the active vectors that CI ran before the moves (the inverter family, buf_1 on sky130, the two-input NAND and NOR and o21ai_1, one vector for each input pin and sense), then `make unseen CELLS=all`, `make paths`, `make propagation PROPAGATION_KITS="ihp-sg13g2:typ sky130hd asap7"` and `signoff run` on signoff/gale-release.toml, gale-sky130.toml and gale-asap7.toml. These are the targets that `make release` runs; the whole `make release`, with every vector of every cell on both active loads and the CharLib diff, was not run.

| step | result |
|---|---|
| `make libs`, one pool | 764 s, 5,560 CPU s. IHP 12 cells, 2,686 core-seconds of jobs, the longest chain a221oi_1's active:C1 sweep (247 s), its fit (52 s) and its Liberty (124 s); sky130 1,201, ASAP7 1,681 (active and active_fo1 sweeps 437 and 1,002). No cell failed |
| make unseen, one pool | 108 s, 343 CPU s. No failed point: IHP 5,376 entries, worst 0.48 of the bound (mux2_1 A1 vector 1, capacitor, fall_transition); sky130 1,968 entries with the active loads, worst 0.54 (o21ai_1 B1, active, fall_transition); ASAP7 1,728 entries, worst 0.44 (OAI21xp5 A1, capacitor, fall_transition) |
| make paths, one pool | 82 s. No failed path; the a221oi design timed 20 paths of a221oi_1, worst -3.78 % (a2 fall to y1 rise), in 13 s |
| make propagation, three kits in one pool | 66 s, 218 CPU s. No failure. Critical paths, GALE at every k_sr against ngspice, worst and mean: IHP decoder 7.26 and 4.52 %, adder 8.56 and 6.35 %; sky130 decoder 4.52 and 2.53 %, adder 5.09 and 3.72 %; ASAP7 decoder 8.63 and 3.97 %, adder 2.09 and 0.89 % |
| signoff/gale-release.toml | SIGNOFF OPEN: rebuilt 5 of 5 (a221oi_1's committed sample among them), liberty 40 of 40, logic 12 of 12, reference, faults 2 of 2; arcs 360 of 368, the eight ebufn_2 items of the 'tool:' rows |
| signoff/gale-sky130.toml, gale-asap7.toml | SIGNOFF OPEN (liberty 31 of 32, a221oi_1 left out; arcs 117 of 128, the ebufn_2 items of the 'tool:' rows) and SIGNOFF PASS |

A first run of the moved part at commit 0e47646 with the commands of that commit, one kit after another, gave the figures of the moves below. Its gale-release run failed rebuilt on sg13g2_ebufn_2: the virtual environment, made afresh that day with unpinned packages, wrote the TE_B to Z tables on another grid than the committed sample of commit 4bc9935, while the model gave the figures of the pending rows again at their points (cell_fall 90.52 ps and fall_transition 31.88 ps at 0.09285 ns and 6.817 fF external). The grid's growth and removal turn on comparisons that the last digits of the arithmetic can tip. Commit fb2f5bc pins the Python packages (pyproject.toml) and writes the sample again with them. The new grid reads TE_B to Z fall at 0.07189 ns, where the table gives 71.9 ps and 18.42 ps against signoff's ngspice 82.46 and 31.27 ps (the model 84.18 and 31.53 ps), and the slew item at 'between' that its row covered now passes, so that row left signoff/pending. Which version or which processor feature tipped the grid was not found: the Liberty step run again with NPY_DISABLE_CPU_FEATURES naming numpy's AVX2, FMA3 and X86_V3 paths wrote the same grid as without it (whether numpy took those paths out was not checked). A sample may still come out otherwise on a machine with other processor features.

### What each move takes out

The figures before the moves come from `env HOME= CI=true taskset -c 0,1 bash .ci/run` on a clean clone of commit 36ea9f8, while a make check of the changed tree ran on the machine's other six cores, so neither is a quiet figure. That run was stopped after its sky130 `gale run`.

| move | core-seconds of jobs at 36ea9f8 |
|---|---|
| sky130 a221oi_1 out of CI | 913 (pins 100, capacitor sweep 407, checks 48, fit 172, Liberty 186) |
| sky130 mux2_1 out of CI | 357 (pins 57, capacitor 255, checks 35, fit 6, Liberty 4) |
| sky130 xnor2_1 out of CI | 224 (pins 49, capacitor 115, checks 30, fit 21, Liberty 9) |
| IHP mux2_1 out of CI | 453 (pins 22, capacitor 399, checks 25, fit 4, Liberty 3) |
| IHP xnor2_1 out of CI | 204 (pins 16, capacitor 167, checks 12, fit 6, Liberty 3) |
| the named lightest pin, benched alone before the sweeps | the sweeps started after 4 s on IHP and 21 s on sky130, where the pins of every release cell had taken 135 and 500 core-seconds before the first sweep (257 s of wall time on sky130). Each cell of the run still benches its own pins, beside the sweeps |

The sky130 `gale run` went from 4,243 core-seconds (2,155 s of wall time) to 2,199 in the changed tree, and IHP's from 3,596 to 2,960.

The second set of moves (commit 0e47646) took out of CI what the specification lets go. Their figures come from the run of the moved part named below, on 8 cores of this machine at 0e47646, during which a short set of unit tests (about two minutes, with the pool test) and one `make venv` ran beside it.

| move | core-seconds at 0e47646 |
|---|---|
| IHP a221oi_1 out of CI, as CI built it on the capacitor load | 527 (pins 17, capacitor sweeps 339 in five parts, C1 190 of them, checks 16, fits 39, Liberty 116). Its chain had set the IHP run's length: capacitor:C1 268 s, fit 55 s, Liberty 211 s at 60293d5 |
| make paths' a221oi design with it | about 20 s: IHP's designs took 60 s one after another at 0e47646, and the four others 40 s at b975e70 |
| sky130 active and active_fo1 sweeps out of CI | 550 (277 and 273), and 164 of fits that the active surfaces add (200 against 36) |
| ASAP7 active and active_fo1 sweeps out of CI | 1,242 (630 and 612), and 63 of fits (70 against 7) |
| their active unseen points | sky130 273 CPU seconds (140 s) and ASAP7 50 (15 s) with them; all three kits' unseen points take 188 CPU seconds (104 s) in CI at b975e70 |
| their make propagation | sky130 57 CPU seconds (30 s), ASAP7 115 (70 s) |
| IHP buf_1 on the active loads out of CI | not measured alone: make propagation keeps a buffer without active models, and maps neither design onto it |

The three `gale run`s of CI took 8,336 core-seconds and 1,427 s one after another at 60293d5, and the one pool took 2,063 core-seconds of jobs and 280 s at b975e70. The machine's rate was not the same: the budget run at 05033ee gave 10.86 points per CPU second in `make bench`, and the runs at b975e70 gave 24.90.

### Faults

Each [[fault]] reruns only what its patch can change, from the build's cache.

| fault | before | after |
|---|---|---|
| o21ai_a1_positive_unate | `make lib`: steps 3 to 5 of the sample from the cache, which wrote the Liberty of all 10 cells again (126 s on two cores, 177 core-seconds, 97 of them a221oi_1's remedies), then `make paths`, which simulated the IHP designs again (119 s) before the decoder failed | `make liberty LIBERTY=sg13g2_o21ai_1` writes that cell's Liberty alone (12 s) and merges the sample, and `make paths` reads every transient from the bench cache (2 s to the failed path) |
| load_ratio_double_cin | `make unseen`, whose playback transients come from the bench cache because the patch changes the model lookup alone (8 s to the first failed point on two cores) | unchanged |

signoff's faults check, which also runs each command on a clean copy, took 232 s with the old build of the o21ai_1 fault and the path cache, and 106 s with the new build. Both ran on the build of one make check of the changed tree (the code of commit 4bcf39a), while another run used two other cores. The CI run at 3308f55 that the issue names spent 657 s in it.

### Budget at commit 05033ee, before the moves

Run: `env HOME= CI=true taskset -c 0,1 bash .ci/run` on a clean clone of commit 05033ee, alone on the machine but for a one-core `make bench` of two minutes, about 21 minutes into it (10.86 points per CPU second, against 11.24 at commit 419a943). It passed (rc 0), and make check took 7,185 s, 119.8 minutes. The clone had no copy of the shared folder beside it, so signoff's lock check was not applicable there. `signoff lock` in the work tree passed.

Each row gives core-seconds, then minutes of wall time on the two cores. The gale commands print both, and the jobs come from each run summary (build/reports/run_TAG.md).

| row | IHP | sky130 | ASAP7 |
|---|---|---|---|
| reader against the kit's Liberty (make kit-logic) | 3, 0.1 | 21, 0.3 | 62, 1.0 |
| confirmation transients (make confirm) | 17, 0.2 | 171, 1.7 | 28, 0.3 |
| `gale run` | 3,390, 28.5 | 2,674, 22.6 | 3,931, 33.6 |
| of its jobs, capacitor sweeps | 1,182 | 422 | 650 |
| active sweeps | 606 | 527 | 1,157 |
| active_fo1 sweeps | 558 | 520 | 1,184 |
| the named lightest pin | 5 | 23 | 34 |
| pins of the run's cells | 109 | 297 | 380 |
| checks | 143 | 335 | 353 |
| fits | 604 | 481 | 168 |
| Liberty | 198 | 76 | 17 |
| longest chain | a221oi_1 capacitor 748 s, fit 122 s, Liberty 139 s | o21ai_1 active_fo1 97 s, fit 160 s, Liberty 22 s | INVx8 active 324 s, the family fit 60 s, Liberty 2 s |
| arcs against the kit (make report) | 2, 0.0 | 17, 0.3 | 60, 1.0 |
| unseen points | 114, 1.0 | 524, 5.5 | 97, 0.9 |
| disable scan | 55, 0.9 | 42, 0.7 | no three-state cell |
| paths | 98, 1.6 | 132, 2.2 | 254, 4.2 |
| propagation | 128, 1.3 | 104, 0.9 | 261, 2.5 |
| signoff, the checks' own seconds | 110 s, of which the faults 91 s | 27 s | 17 s |

The virtual environment and the unit tests (167 s, 445 passed and the listed expected failure) took about 5 minutes, and the histograms 6 s.

The run misses the plan's 45 minutes by 75 and the specification's 60 for a two-core machine by 60. The five cells that left the sample took about 2,150 core-seconds of jobs at 36ea9f8, and the faults check went from 657 s in the issue's run to 91 s. What the decoder's Liberty, make paths and make propagation still read comes to 10,029 core-seconds of `gale run` jobs on the three kits, 5,015 s on two cores before any other row. The active and active_fo1 sweeps are 4,552 of them, ASAP7's alone 2,341. The same jobs took about twice their figures in earlier runs (a221oi_1's capacitor sweep 748 s against 356 s at commit e7a6512, IHP's active_fo1 sweeps 558 against 211 core-seconds at 87ee76d), while `make bench` gave nearly the same points per CPU second as at 419a943. The code of the jobs is not the cause. On this machine at 17:58 UTC on 2026-12-21, one `gale run` of nand2_1 and o21ai_1 (their capacitor load and the sample's active vectors) ran from a work tree of commit 87ee76d on cores 0 and 1, and at the same time one from a work tree of commit d7c4c5d on cores 2 and 3, each with GALE_JOBS=2. Every job took the same time in both, within 2 s or 3 % at most (o21ai_1 active_fo1 128 and 127 s, o21ai_1 active 133 and 137 s, nand2_1 active 70 and 70 s, nand2_1 capacitor 30 and 28 s). The same o21ai_1 active_fo1 sweep took 127 s in the eight-core build of 05033ee. So the doubling lies in the machine's rate at the time of each run, not in the code. `make bench` shows only part of it: 9.65 points per CPU second on this machine an hour after that trial, against 10.86 during the two-core run and 11.24 at 419a943, while the same jobs ran about 2.4 times slower than in the two-core run of 87ee76d (IHP active_fo1 sweeps 558 against 211 core-seconds). The miss stood in signoff/pending as ci:two-core-time until the run of b975e70 above.

At this machine's rate, what the issue keeps in CI does not fit 45 minutes on two cores. The rows other than `gale run` come to about 34 minutes (unseen points 7.4, paths 8.0, propagation 4.7, confirmation 2.2, the reader 1.4, the arc report 1.3, the disable scan 1.6, the unit tests and installs about 5, signoff about 2.5). That leaves about 11 minutes, 1,300 core-seconds, for the jobs of three kits. The jobs that propagation reads alone are more than that: GALE's propagation maps the decoder and the adder onto inv_1, nand2_1, nor2_1 and o21ai_1 of each kit (build/propagation/*/\*_mapped.v), and those cells' active and active_fo1 sweeps took 685 core-seconds on IHP, 434 on sky130 and 1,190 on ASAP7 in an eight-core CI run of d7c4c5d (a clean clone, run summaries build/reports/run_*.md). IHP a221oi_1's capacitor sweep, which the issue keeps, took 646 more in that run.

The cells that left CI were built again in the same clone after the run, on the capacitor load with the sample's active vectors (`make lib CELLS=all` and `make lib-sky130` with SKY130_CELLS set to all 12, on eight cores), and judged by the release configurations. `signoff run signoff/gale-release.toml` ended in SIGNOFF OPEN with logic 11 of 11, arcs 202 of 208 (the six ebufn_2 items of the 'tool:' rows), liberty 37 of 38 (a221oi_1 left out), reference, rebuilt and both faults passed. `signoff run signoff/gale-sky130-release.toml` ended in SIGNOFF OPEN with logic 11 of 11, arcs 196 of 208 (the twelve ebufn_2 items of the 'tool:' rows), liberty 37 of 38 (a221oi_1 left out) and reference passed. The whole `make release` was not run.

The second timed run, CI on two cores beside `make release` on the other six, was not made: the run alone took two hours of a five-hour session, and a release build of the three kits takes longer.

### Sweeps split by pin

A cell with more than 12 vectors sweeps and fits each related pin of each load kind as a job of its own (finding G1). In CI that is a221oi_1 with 21 vectors. Run: `GALE_BUILD=/tmp/split GALE_JOBS=6 taskset -c 2-7 gale run --active "" sg13g2_a221oi_1`, with the bench cache of the CI run of commit 0dd44de (so the pins, the checks and the lightest pin came from it) and with that CI run and a two-core CI run still on the machine.

| job | seconds |
|---|---|
| capacitor:A1, A2, B1, B2 (4 vectors each) | 125, 134, 120, 132 |
| capacitor:C1 (5 vectors) | 332 |
| fits of the five parts | 19, 7, 31, 8, 61 |
| Liberty | 219 |

The results, the model and the Liberty cell file came out byte for byte those of the unsplit run in that CI build, whose single capacitor job took 488 s. The longest chain went from 761 s (capacitor 488, fit 90, Liberty 184) to 612 s (capacitor:C1 332, its fit 61, Liberty 219), and the sweeps took 844 core-seconds where the one job took 488, on a machine that the two CI runs shared.

## CI sample and release build at commit ffd8698

Runs at commit ffd8698, started together on one machine: `env HOME= CI=true taskset -c 0,1 bash .ci/run` on a clean clone (the CI run), and `GALE_JOBS=6 taskset -c 2-7 make release` on another clean clone (the release build). Each shared the machine with the other, so neither time is a quiet figure.

CI builds a fixed sample, written in the Makefile. Every first-release cell runs on the capacitor load, which is all that the Liberty reads, and the active load runs on the decoder's cells (the inverter family, buf_1, nand2_1, nor2_1 and o21ai_1) with one vector for each input pin and sense, 12 of the 48 vectors. The CharLib diff runs in `make release` only. The Liberty that CI wrote was byte for byte the release build's, every cell file and the merged library (`cmp`), because the Liberty is written from the capacitor-load fit alone.

The CI run passed (rc 0, `SIGNOFF OPEN gale (not signed off): 5 passed; open: liberty, arcs; not applicable: spec, goals`, the same items as before and lock passed). The script took 26.2 minutes. The same command on a clean clone at commit b138c7c, which changed documents, signoff/pending, tests and one line of the release summary's wording after ffd8698, ran with nothing else on the machine, passed with the same last line and the same Liberty, and took 25.2 minutes:

| phase | ffd8698, beside the release build | b138c7c, alone |
|---|---|---|
| virtual environment, unit tests, kit-logic, confirmation and the arc diff against the kit | 2.3 min | 1.7 min |
| `gale run` and the merge | 1,072 s on 2,117 core-seconds of jobs | 991 s on 1,957 core-seconds |
| make unseen | 43 s | 41 s |
| make paths | 84 s | 74 s |
| signoff with both faults | 222 s (the faults 213 s) | 290 s (the faults 280 s) |
| histograms | 6 s | 10 s |
| the whole script | 26.2 min | 25.2 min |

At ffd8698 the jobs of `gale run` packed onto the two cores within 1.3 % of their core-seconds over two, and the longest chain was a221oi_1's capacitor sweep (516 s), its fit (60 s) and its Liberty (7 s), 583 s in all. Alone at b138c7c the same chain took 463, 58 and 7 s. The plan's budget rows against the run at ffd8698:

| row | plan | measured |
|---|---|---|
| installs and unit tests, without the CharLib diff | 1.5 min | 2.3 min, with the kit-logic, confirmation and arc-diff reports |
| IHP sweeps, capacitor load on all 12 cells | 1,560 core-s | 1,209 core-s |
| IHP sweeps, active load on the decoder's cells, one vector per pin and sense | about 510 core-s | 424 core-s |
| IHP pins, checks and fits | about 680 core-s | 484 core-s (pins 118, checks 105, fits 219, Liberty 42) |
| IHP unseen points, paths, signoff with both faults | 9 min | 5.9 min |
| each further kit | 8 to 12 min | not measured, no second kit yet |
| in all, on two cores | about 33 min at the slower rate | 26.2 min |

The capacitor sweeps took 1.35 times their core-seconds at dc51339 on six quiet cores (893 s), so this run lay between the two rates that the plan budgets with. At 1.75 times the dc51339 job rates the jobs would come to about 2,740 core-seconds, and the script to about 34 minutes.

make unseen judged 2,880 entries (a delay or a slew each) at 720 unseen points, with no failure and a worst of 0.54 of the bound, as in the release build. Its report lists the 432 points of the groups that the sample leaves off the active load, and plays none of them back.

The release build ran every vector of every cell on both load kinds and took 33.7 minutes. build/reports/release_typ.md gave:

| step | result |
|---|---|
| characterisation | 12 cells, 11 in the library. sg13g2_a221oi_1 is left out, its interpolation 3.41 times the share at 7 by 8 points (finding B10) |
| `gale run` | 1,308 s on six cores, 4,641 core-seconds: active sweeps 2,676, capacitor sweeps 1,170, checks 119, pins 124, fits 509, Liberty 43 |
| longest chain | a221oi_1's active sweep (1,075 s), its fit (197 s) and its Liberty (7 s), 1,279 s |
| unseen points | 4,608 entries at 1,152 points, none failed. Worst 0.54 of the bound on the capacitor load (o21ai_1 B1 vector 0 rise_transition at 0.091 ns, 4.98 fF) and 0.55 on the active load (mux2_1 A1 vector 0 fall_transition at 0.147 ns, 3.42 fF) |
| paths | 48 paths in four designs, none failed, worst +8.85 % (decoder, a1 fall to y_n[3] rise) |
| CharLib arc diff | 10 of 12 cells compared, no Liberty from CharLib for mux2_1 and ebufn_2 |
| signoff | SIGNOFF OPEN with the same items as the CI run, kit median 4.10 %, faults 2 of 2 (373 s, because the o21ai_1 fault's `make lib` sweeps the sample's active load afresh) |

In both runs the grids, file sizes, step errors and capacitor-load in-sample figures of the library table above came out again to the last digit, and signoff's 208 arcs items gave the same table and ngspice values in both. The release build also gave the active-load in-sample figures again. The CI run's cover only the sample's vectors. c_in is 0.0020077 pF/um by charge over swing and 0.0020147 pF/um by a step through 10 kOhm (+0.35 %). The gap comes from the ramp bench's 10 ps step cap: in a probe of cin.sp with a 1 ps cap, run once with the code of ffd8698, the two agreed within 0.04 %. Every run stops if they differ by 1 % or more.

## Timing

- The CI build: make check took 3,226 s and the whole script 54 minutes, within the specification's 60 but past the plan's 45. The characterisation (`gale run`) took about 43 minutes of it: 110 core-seconds of pin benches, which every sweep waits for, then 5,066 core-seconds of jobs in all, of which the active-load sweeps were 3,153, the capacitor-load sweeps 1,197, the checks 124 and the fits 483. The CharLib diff took about 3 minutes with its installation, and make unseen, make paths, signoff with both faults and the histograms about 8.
- The same script at commit baf82f9, with nothing else on the machine, took 3,848 s, past the specification's 60 minutes. The installations, the unit tests and the CharLib diff took 4.5 minutes, `gale run` 3,017 s, make unseen 2 minutes, make paths 1.5, and signoff with both faults 5.5. The jobs of `gale run` came to 5,263 core-seconds of benches (active-load sweeps 3,476, of which a221oi_1 1,362 and mux2_1 954, capacitor-load sweeps 1,494, pin benches 149 and checks 144) and 731 of fits. Each kind of job took 10 to 50 % longer than in the CI build (the active sweeps 3,476 against 3,153 core-seconds, the fits 731 against 483), while `make bench` in the same session, alone on the machine, gave 11.25 points per CPU second, as at commit 419a943. The longest chain, a221oi_1's active sweep then its fit, took 28 minutes. Run again at commit 8369452, which changed only documents and signoff/pending, the script took 3,589 s, with `gale run` at 2,827 s on 5,602 core-seconds of jobs (active sweeps 3,277, fits 645). The project's CI passed commit 286dcd6, with the same characterisation, in 1,888 s. The miss stood in signoff/pending until CI built the fixed sample of the section above.
- Two ways to a faster sweep were tried in the same session and dropped, each against the rule five times finer. Holding the step cap only from shortly before the output edge, through a sine source on a capacitor of its own, with ngspice's truncation control alone before it (vector 0 of a221oi_1 and mux2_1 on the active load, 19 slews by 25 loads), moved mux2_1's delay by 1.8 % at 0.1 ns, because its internal stage switches before the window, and saved a quarter of the time on mux2_1 and none on a221oi_1 (timed while three to five other runs shared the machine). A cap of the output slew over 8 rather than 20 (mux2_1 vector 0, 4 slews by 6 loads) was off by 1.15 %, and cubic resampling of the waveform before the measures (`linearize` with polydegree 3) left that error as it was, so the integration and not the interpolation of the crossings sets it.
- The longest jobs were a221oi_1's active sweep (1,183 s, 11,571 points) and mux2_1's (928 s, 3,306 points). A light load costs about 1.5 times a point at h = 1 on a221oi_1 (0.102 against 0.071 s a point, one core), because its output edge sets a finer step over the same input ramp. mux2_1 costs 0.28 s a point on the active load: its output inverter makes a sharp edge, whose step cap then covers the whole of a slow input ramp.
- The first CI build (at 5e898ff, without the light loads and CharLib, while other runs used six other cores): make check took 2,326 s and the whole script 39 minutes. Its characterisation took 1,974 s against about 3,700 core-seconds of jobs.
- The fits of all 12 cells took 483 core-seconds in the CI build. Before the fit was made faster (MINPACK called directly, one exp a term, a region's search ending at the first start that meets the target) the same cells took 1,880 core-seconds, with 719 s for a221oi_1 alone (`gale run` of all 12 cells at commit 419a943 against its parent, on eight busy cores).
- `make bench` at commit 419a943 (the sweep deck on sg13g2_a221oi_1 A1->Y when A2&!B1&!B2&!C1, capacitor load, 19 slews by the talk's 13 loads, 247 points, in a fresh folder): 21.97 ngspice CPU seconds, 11.24 points per CPU second, and a step error of 0.240 % (cell_fall at 0.02 ns, h 14.68) against the rule five times finer. It ran while seven other ngspice runs used the rest of the machine.
- The same 247 points with the deck before the sweeps without reset (commit a91b325, `alterparam` and `reset`, a window of six times the previous point's larger of delay and slew) against the new deck, timed as whole processes in turn, three runs each after a warm-up, in one session on one machine with one other run active: the old deck took a median 78.6 CPU seconds and the new one 21.7, a median ratio of 0.276 (0.215 to 0.288), 3.6 times faster.

## Pin capacitance

Each kit description names what its Liberty's input capacitances are (library.pin_capacitance). One deck measures both candidates (decks/pin_equivalent.sp, `Bench.pin_equivalent`), with the kit's inv_1 driving the pin from a straight ramp of 0.1 ns (stretched onto the kit's span), the pin's cell in its first side state driving four times the pin's charge over swing in inv_1 inputs (`Bench.effort_fanout`: four for a pin of inv_1's size, 13 for IHP inv_4 A), and the same driver on a swept capacitor beside it:

- delay-equivalent: the capacitor that gives one inv_1 driver the same 50 % delay as the pin.
- stage-equivalent: the capacitor that gives the same time from the driver's input to the far slew threshold of the pin's own output edge (80 % of a rising and 20 % of a falling output at IHP's and sky130's thresholds, 90 and 10 % at ASAP7's), when a copy of the pin's cell, with the same load, takes the capacitor's edge through an ideal buffer. The driver is sized to the pin (`Bench.driver_count`): as many inv_1 in parallel as the pin's charge over swing is inv_1 inputs, rounded (one for inv_1, nand2_1 and the other one-size pins, two for inv_2 A, three for inv_4 A, seven for inv_8 A), so that a large pin takes the edge that a driver of its own size gives it. Only a kit whose Liberty carries the stage-equivalent capacitance measures it through more than one inv_1; on sky130 and ASAP7 the build records it for the pins that one inv_1 sizes.

The pin draws Miller charge as its own output switches, most of it after the driver's 50 % point. The delay-equivalent capacitor leaves that charge out: each stage's 50 % delay comes out right and its output edge short, and each next stage reads fast on it. Charge over swing counts all of it at the 50 % point, so each driver reads slow. The stage-equivalent capacitor counts it as far as it delays the pin's own output edge. A pin that only enables an output (ebufn_2 TE_B) carries the delay-equivalent value on every kit.

The same tables timed with each capacitance: each merged Liberty's input pins rewritten by `.venv/bin/python doc/tools/capacitance_variants.py LIB build/results/CORNER KIND OUT`, then `gale --kit KIT paths` on the designs of the table. ebufn_bus is timed at every side vector, the others as make paths times them (Paths). Worst error over each design's paths, and how many of them lie past 10 %. The Liberty's rows and IHP's delay-equivalent and charge-over-swing rows are from the CI build of commit 1415676, where ebufn_2's Z carries its delay-equivalent capacitance (Three-state output). The IHP rows "through one inv_1" are the build of the same code before the driver was sized to the pin. The IHP row "matched at the 50 % point" and sky130's row "through a driver sized to the pin" come from scratch runs of Bench.pin_equivalent with the measure or the driver changed, on that build, which were not committed. The rows marked 97dd54b are from that commit's build, where Z carried charge over swing and make paths timed ebufn_bus at its first side vector.

| kit | capacitance | decoder | adder | decoder_driven | adder_driven | light_load | ebufn | ebufn_bus |
|---|---|---|---|---|---|---|---|---|
| IHP | delay-equivalent | -9.16 %, 0 | -14.18 %, 52 | -12.04 %, 4 | -14.61 %, 102 | +1.92 %, 0 | -0.68 %, 0 | -4.74 %, 0 |
| IHP | stage-equivalent through a driver sized to the pin (the Liberty's) | +8.36 %, 0 | -8.02 %, 0 | -6.25 %, 0 | -8.45 %, 0 | +6.60 %, 0 | +6.02 %, 0 | +9.28 %, 0 |
| IHP | stage-equivalent through one inv_1 | +8.92 %, 0 | -7.76 %, 0 | -5.95 %, 0 | -8.23 %, 0 | +7.31 %, 0 | +7.23 %, 0 | +10.38 %, 2 |
| IHP | stage-equivalent through one inv_1, matched at the 50 % point of the pin's own edge | +5.57 %, 0 | -9.81 %, 0 | -8.03 %, 0 | -10.35 %, 2 | +5.10 %, 0 | +3.85 %, 0 | +7.28 %, 0 |
| IHP | charge over swing | +18.63 %, 47 | +14.61 %, 66 | +14.17 %, 20 | +11.42 %, 32 | +13.15 %, 4 | +11.58 %, 1 | +14.26 %, 4 |
| sky130 | delay-equivalent (the Liberty's) | -6.35 %, 0 | -8.90 %, 0 | -8.52 %, 0 | -9.15 %, 0 | +0.24 %, 0 | -1.99 %, 0 | -8.10 %, 0 |
| sky130 | delay-equivalent through a driver sized to the pin | -6.51 %, 0 | -11.61 %, 22 | -8.64 %, 0 | -11.16 %, 16 | -10.91 %, 1 | -4.70 %, 0 | -10.40 %, 2 |
| sky130 | stage-equivalent through one inv_1 (97dd54b) | +6.62 %, 0 | not run | -4.96 %, 0 | not run | +12.81 %, 2 | +2.62 %, 0 | +5.66 %, 0 |
| ASAP7 | delay-equivalent (the Liberty's) | -9.09 %, 0 | not run | not run | not run | +7.05 %, 0 | no cell | no cell |
| ASAP7 | stage-equivalent through one inv_1 (97dd54b) | +10.91 %, 6 | not run | not run | not run | +13.75 %, 2 | no cell | no cell |

The ebufn_bus column is make paths' bus of two ebufn_2 and an open inv_4, enabled from 0.1 ns ramps with the disabled driver off from the start. The same bus read by one inv_1 misses 10 % whatever Z's capacitance (Three-state output, Light bus), and the variants of this table were not timed on it.

So IHP carries the stage-equivalent capacitance through a driver sized to the pin, and sky130 and ASAP7 the delay-equivalent one through one inv_1. The choice was made on make paths' own designs, so these figures are not unseen data for it. Neither capacitance puts every design of the three kits within 10 %, because the capacitance that a driver sees at a pin depends on how fast the driver is against the pin's own cell. Through sg13g2_ebufn_2, a strong driver, the unloaded inv_4 at the end of ebufn_bus loads the bus as its delay-equivalent capacitance does (doc/tools/bus_loads.py: 90.04 ps on a 9.417 fF capacitor against 90.32 ps on the real inv_4, Three-state output), and the stage-equivalent one reads 5 % slow there. Through sg13g2_nor2_1, a weak driver, the same inv_4 at the end of the adder reads 10 % fast with the stage-equivalent capacitance (`doc/tools/stage_probe.py build/paths/typ_adder_driven "a[0] rise to s[1] fall at a[1]=0 b[0]=1 b[1]=1 ci=0"`: the last stage 58.2 ps in OpenSTA against 64.7 ps in ngspice, its slew 43.1 against 68.8 ps). One Liberty capacitance per pin and edge holds one of them. On sky130 a driver sized to the pin lowers inv_4 A's delay-equivalent capacitance by 7 % (7.857 to 7.329 fF rising), which light_load's inv_1 driving that inv_4 reads 10.9 % fast.

The stage-equivalent value moves with the driver's strength (inv_1 A: 3.220 and 2.968 fF through inv_1, 3.244 and 3.092 fF through nand2_1), so the carried value misses the second-driver check's 1 % (tests/test_bench.py keeps that case as an expected failure listed in signoff/pending), and every run checks the delay-equivalent value of the same deck instead: every run finds inv_1 A's delay-equivalent capacitance again through the kit's nand2_1 and stops if the rise or the fall value moves by 1 % or more (IHP: 2.710 and 2.624 fF against 2.707 and 2.613 fF in the CI build). tests/test_bench.py checks at inv_1 A, and at inv_4 A through three inv_1, that the stage-equivalent value lies between the delay-equivalent one and charge over swing on each edge. Each run's load axes reach down to the smaller of the named lightest pin's Liberty and delay-equivalent capacitance (IHP: sg13g2_buf_1 A, 1.922 fF delay-equivalent, 2.214 fF stage-equivalent).

The CI build's IHP values, fF, rise and fall (build/results/typ/CELL.caps.json):

| pin | delay-equivalent | stage-equivalent (the Liberty's) | charge over swing |
|---|---|---|---|
| sg13g2_inv_1 A | 2.707, 2.613 | 3.220, 2.968 | 3.727, 3.741 |
| sg13g2_inv_2 A | 4.936, 4.741 | 5.807, 5.335 | 6.691, 6.709 |
| sg13g2_inv_4 A | 9.417, 9.017 | 11.092, 10.151 | 12.588, 12.569 |
| sg13g2_inv_8 A | 18.464, 17.610 | 21.418, 19.617 | 24.497, 24.586 |
| sg13g2_buf_1 A | 1.982, 1.922 | 2.345, 2.214 | 2.805, 2.800 |
| sg13g2_nand2_1 A | 2.684, 2.576 | 2.994, 2.957 | 3.733, 3.743 |
| sg13g2_nand2_1 B | 2.656, 2.615 | 3.106, 2.933 | 3.674, 3.615 |
| sg13g2_nor2_1 A | 2.709, 2.554 | 3.137, 2.860 | 3.589, 3.596 |
| sg13g2_nor2_1 B | 2.630, 2.548 | 3.209, 2.738 | 3.726, 3.738 |
| sg13g2_o21ai_1 A1 | 3.026, 2.826 | 3.387, 3.136 | 3.874, 3.819 |
| sg13g2_o21ai_1 A2 | 2.951, 2.809 | 3.392, 2.995 | 4.021, 3.962 |
| sg13g2_o21ai_1 B1 | 3.016, 2.839 | 3.299, 3.258 | 4.079, 4.076 |
| sg13g2_ebufn_2 A | 2.361, 2.274 | 2.744, 2.596 | 3.293, 3.291 |
| sg13g2_ebufn_2 TE_B | 5.614, 4.425 | none: the pin only enables Z (the Liberty carries the delay-equivalent value) | 6.126, 6.134 |

The stage-equivalent values lie at 0.73 to 0.88 of charge over swing on IHP. Through one inv_1 they were 0.73 to 0.92, with inv_4 A at 11.425 and 10.543 fF and inv_8 A at 22.416 and 20.784 fF. The delay-equivalent value moves with the driver's edge: through sg13g2_a221oi_1, whose three-high pull-up gives the pin a slower edge, inv_1 A's fall capacitance comes out 1.7 % above the value through inv_1, past the 1 % of the check, and tests/test_bench.py keeps that case as an expected failure listed in signoff/pending.

## Paths

Run: `.venv/bin/python -m gale.cli --kit ihp-sg13g2:typ --kit sky130hd paths decoder decoder_driven adder adder_driven light_load ebufn ebufn_bus` and `.venv/bin/python -m gale.cli --kit asap7 paths decoder light_load`, the designs of CI's make paths and the sky130 adder's two, with the code and on the CI build of commit 1415676, and `paths a221oi` on that build with sg13g2_a221oi_1 characterised on the capacitor load and merged in (`GALE_BUILD=DIR gale run --active "" sg13g2_a221oi_1`, its cell file copied beside the sample's and `gale merge` of the ten cells). Each output drives the kit's inv_4 counterpart, with nothing on its own output. Each path is timed by ngspice on the kit's cell netlists with one input switching, and by OpenSTA as ngspice runs it (finding B17): only the switching input arrives, on its own edge and with its own transition, every other input is held by case analysis with no transition, and the arcs of every cell pin that holds its level are turned off. The decoder and the adder (rtl/decoder.v, rtl/adder.v, mapped by Yosys onto each kit's library) are timed at every side vector that lets an input switch an output, on both edges, from straight ramps of the first release's 0.1 ns stretched onto each kit's span, and again (decoder_driven, adder_driven) with each input driven through the kit's buf_1 counterpart from a 50 ps ramp. ebufn_bus is timed at every side vector that lets an input switch or enable the bus, so the disabled ebufn_2's A stands at both levels. The other designs are timed at the first such side vector.

| kit | design | paths | worst error | worst path | median |
|---|---|---|---|---|---|
| IHP | decoder | 64 | +8.36 % | a1 fall to y_n[3] rise | +3.64 % |
| IHP | adder | 264 | -8.02 % | b[0] rise to s[1] fall | -2.19 % |
| IHP | decoder_driven | 64 | -6.25 % | en1 rise to y_n[2] fall | -1.54 % |
| IHP | adder_driven | 264 | -8.45 % | a[0] rise to s[1] fall | -3.35 % |
| IHP | light_load | 4 | +6.60 % | a8 rise to y8 rise | +6.02 % |
| IHP | ebufn | 4 | +6.02 % | te_b fall to z rise | +2.88 % |
| IHP | ebufn_bus | 16 | +9.28 % | te_b1 fall to bus rise, a1 = a2 = 1 | +2.53 % |
| IHP | a221oi (make release) | 20 | +7.42 % | c1 fall to y0 rise | +3.49 % |
| sky130 | decoder | 64 | -6.35 % | en1 rise to y_n[2] fall | -2.09 % |
| sky130 | adder (make release) | 264 | -8.90 % | b[1] rise to co rise | -5.89 % |
| sky130 | decoder_driven | 64 | -8.52 % | en1 rise to y_n[2] fall | -4.68 % |
| sky130 | adder_driven (make release) | 264 | -9.15 % | a[1] rise to co rise | -6.54 % |
| sky130 | light_load | 4 | +0.24 % | a8 fall to y8 fall | -0.08 % |
| sky130 | ebufn | 4 | -1.99 % | a rise to z rise | -0.43 % |
| sky130 | ebufn_bus | 16 | -8.10 % | a1 rise to bus rise, a2 = 0 | +0.16 % |
| IHP | light_bus_fast (fe17b07) | 8 | +12.22 % | te_b2 fall to bus rise, a1 = 1, settled | -5.41 % |
| IHP | light_bus (fe17b07) | 8 | +10.30 % | te_b2 fall to bus rise, a1 = 1, settled | -3.81 % |
| sky130 | light_bus_fast (fe17b07) | 8 | -20.76 % | te_b2 fall to bus rise, a1 = 0, handed over | -7.53 % |
| sky130 | light_bus (fe17b07) | 8 | -16.45 % | te_b2 fall to bus rise, a1 = 0, handed over | -5.40 % |
| ASAP7 | decoder | 64 | -9.09 % | en0 fall to y_n[2] rise | -2.03 % |
| ASAP7 | light_load | 4 | +7.05 % | a4 rise to y4 rise | +5.28 % |

The rows marked fe17b07 come from `gale --kit ihp-sg13g2:typ --kit sky130hd paths light_bus_fast light_bus` with that commit's code, on the libraries that `make libs` built at commit 4b1de49, with ebufn_2 in them. They miss the bound (Three-state output, Light bus), so each kit's ebufn_2 is now left out of its library, and make paths names ebufn, ebufn_bus, light_bus_fast and light_bus as not timed on IHP and sky130. The ebufn and ebufn_bus rows are from the build of 1415676, which held ebufn_2.

Every path of the other designs is within the specification's 10 %, and OpenSTA wrote the SDF of every design and read it back with no warning. Not run for this table: ASAP7's adder, decoder_driven and adder_driven (make release; a run of them was stopped after 20 minutes, while its paths of decoder_driven each took minutes on ASAP7's extracted netlist) and the a221oi design on sky130 and ASAP7, which the paths report names as not timed (sky130_fd_sc_hd__a221oi_1 is left out of its library, and AOI221xp5 names its third input C).

The two IHP ebufn_bus paths nearest the bound, te_b1 and te_b2 fall to bus rise with both A inputs high, read +9.28 % (OpenSTA 98.70 ps, ngspice 90.32 ps). With the disabled ebufn_2's A low the same path reads +0.48 % against 98.23 ps. Both OpenSTA and the Liberty take the disabled Z at its delay-equivalent capacitance, mean over A (Three-state output), which lies 1.2 fF above the A-high value, and the inv_4 on the bus at its stage-equivalent capacitance, 1.7 fF above the delay-equivalent one that a strong driver sees (Pin capacitance).

### Edge studies

`.venv/bin/python doc/tools/edge_studies.py` times sg13g2_nand2_1 and sky130_fd_sc_hd__nand2_1 A falling (Y rising, B high) with a capacitor on Y, in one deck each, once from a straight ramp on A and once with A driven by the kit's inv_1, with the same 20 to 80 % slew at the A pin (within 0.5 %). Delays run from A's 50 % crossing to Y's, slews are 20 to 80 %, and times are in ps. The straight-ramp delays agree with GALE's sweep deck within 0.06 ps at every point.

In the first study the inv_1's own input ramp is slowed until its output has the slew (a 0.4 ns slew at the pin took 3.6 to 5.4 ns at the inv_1's input, past the tables' span). A positive difference means the driven stage is slower than the table, so that the table reads fast.

| kit | slew at A, ns | load, fF | ramp delay | driven delay | difference | ramp output slew | driven output slew |
|---|---|---|---|---|---|---|---|
| ihp-sg13g2 | 0.03 | 2 | 29.87 | 30.04 | +0.56 % | 18.84 | 21.27 |
| ihp-sg13g2 | 0.03 | 10 | 52.89 | 53.60 | +1.33 % | 50.04 | 51.86 |
| ihp-sg13g2 | 0.03 | 50 | 163.73 | 164.53 | +0.49 % | 209.89 | 211.30 |
| ihp-sg13g2 | 0.1 | 2 | 51.40 | 49.21 | -4.25 % | 35.46 | 34.82 |
| ihp-sg13g2 | 0.1 | 10 | 82.65 | 78.85 | -4.61 % | 57.50 | 59.77 |
| ihp-sg13g2 | 0.1 | 50 | 193.88 | 191.02 | -1.47 % | 209.88 | 213.23 |
| ihp-sg13g2 | 0.4 | 2 | 89.02 | 92.81 | +4.26 % | 83.69 | 91.78 |
| ihp-sg13g2 | 0.4 | 10 | 158.56 | 151.88 | -4.21 % | 125.84 | 122.54 |
| ihp-sg13g2 | 0.4 | 50 | 324.00 | 309.97 | -4.33 % | 242.22 | 252.56 |
| sky130hd | 0.03 | 2 | 40.40 | 40.77 | +0.92 % | 29.71 | 31.04 |
| sky130hd | 0.03 | 10 | 101.46 | 102.11 | +0.64 % | 113.63 | 114.38 |
| sky130hd | 0.03 | 50 | 396.95 | 397.64 | +0.17 % | 533.17 | 533.68 |
| sky130hd | 0.1 | 2 | 70.59 | 67.49 | -4.38 % | 39.93 | 39.05 |
| sky130hd | 0.1 | 10 | 132.69 | 129.69 | -2.26 % | 113.63 | 115.87 |
| sky130hd | 0.1 | 50 | 429.06 | 426.35 | -0.63 % | 533.17 | 534.65 |
| sky130hd | 0.4 | 2 | 151.78 | 147.10 | -3.09 % | 90.42 | 89.12 |
| sky130hd | 0.4 | 10 | 263.11 | 253.07 | -3.82 % | 161.35 | 158.15 |
| sky130hd | 0.4 | 50 | 568.12 | 562.26 | -1.03 % | 533.16 | 545.49 |

In the second the inv_1's input ramp stays at 0.03 ns and a capacitor beside the A pin slows its edge to the slew, as a fanned-out net does.

| kit | slew at A, ns | load, fF | capacitor at A, fF | ramp delay | driven delay | difference | ramp output slew | driven output slew |
|---|---|---|---|---|---|---|---|---|
| ihp-sg13g2 | 0.03 | 2 | 5.5 | 29.87 | 32.94 | +10.27 % | 18.84 | 22.76 |
| ihp-sg13g2 | 0.03 | 10 | 5.7 | 52.89 | 57.81 | +9.29 % | 50.04 | 52.69 |
| ihp-sg13g2 | 0.03 | 50 | 5.7 | 163.73 | 168.94 | +3.18 % | 209.89 | 211.33 |
| ihp-sg13g2 | 0.1 | 2 | 28.2 | 51.40 | 52.22 | +1.59 % | 35.46 | 37.76 |
| ihp-sg13g2 | 0.1 | 10 | 28.9 | 82.65 | 88.24 | +6.76 % | 57.50 | 66.89 |
| ihp-sg13g2 | 0.1 | 50 | 29.2 | 193.88 | 207.89 | +7.23 % | 209.88 | 214.98 |
| ihp-sg13g2 | 0.4 | 2 | 128.6 | 89.02 | 88.81 | -0.23 % | 83.68 | 83.83 |
| ihp-sg13g2 | 0.4 | 10 | 128.8 | 158.56 | 159.49 | +0.59 % | 125.83 | 129.98 |
| ihp-sg13g2 | 0.4 | 50 | 130.0 | 324.00 | 345.23 | +6.55 % | 242.22 | 277.71 |
| sky130hd | 0.03 | 2 | 4.7 | 40.40 | 44.26 | +9.55 % | 29.71 | 32.22 |
| sky130hd | 0.03 | 10 | 4.7 | 101.46 | 105.98 | +4.46 % | 113.63 | 114.30 |
| sky130hd | 0.03 | 50 | 4.7 | 396.95 | 401.39 | +1.12 % | 533.17 | 533.68 |
| sky130hd | 0.1 | 2 | 21.2 | 70.59 | 73.22 | +3.73 % | 39.93 | 45.33 |
| sky130hd | 0.1 | 10 | 21.3 | 132.69 | 144.36 | +8.80 % | 113.63 | 121.69 |
| sky130hd | 0.1 | 50 | 21.3 | 429.06 | 442.28 | +3.08 % | 533.17 | 533.90 |
| sky130hd | 0.4 | 2 | 91.9 | 151.78 | 152.12 | +0.22 % | 90.42 | 92.90 |
| sky130hd | 0.4 | 10 | 92.2 | 263.11 | 271.65 | +3.25 % | 161.35 | 180.73 |
| sky130hd | 0.4 | 50 | 92.3 | 568.12 | 614.60 | +8.18 % | 533.16 | 561.22 |

The receiver's capacitance comes from the same tool, by the method of gale/benches/pins.py, with the inv_1 driver's input at each slew (the Liberty takes it at PIN_SLEW, 0.1 ns). Charge over swing is 3.7332 fF rising and 3.7432 fF falling.

| driver slew, ns | rise, fF | fall, fF | rise against 0.1 ns | fall against 0.1 ns |
|---|---|---|---|---|
| 0.03 | 2.6380 | 2.5047 | -1.71 % | -2.76 % |
| 0.06 | 2.6650 | 2.5479 | -0.70 % | -1.08 % |
| 0.1 | 2.6838 | 2.5758 | 0 | 0 |
| 0.2 | 2.7091 | 2.6107 | +0.94 % | +1.36 % |
| 0.4 | 2.7341 | 2.6481 | +1.88 % | +2.80 % |

- The receiver's delay-equivalent capacitance moves by 3 % at most over 0.03 to 0.4 ns, and below 0.1 ns it moves the slow way.
- An inv_1 edge slowed at its own input gives delays within -4.6 % to +1.3 % of the ramp's at slews of 0.1 ns and below. At 0.1 ns the driven stage is faster than the table, and at 0.03 ns at most 1.3 % slower.
- An edge slowed by the load at the pin makes the driven stage slower than the table at 17 of the 18 points, by up to 10.3 %, and its output slew up to 21 % slower. Not run: the other edge of the arc, pin B and other cells, the receiver study on sky130, and this second study with real receivers in place of the capacitor.

At commit 4bc9935, with the script of that time, the a221oi design (tests/cases/a221oi.v) came with sg13g2_a221oi_1 into the library: two a221oi_1 share their inputs, and the second takes B1 through an inv_1, so every input pin switches an output and A1 and C1 each do so under two side states (A2&!B1&!B2&!C1 and A2&B1&!B2&!C1 for A1, !A1&!A2&!B1&!B2 and !A1&!A2&B1&!B2 for C1). `gale paths` with the code and IHP library of commit 4bc9935 timed its 20 paths within -3.78 % worst (a2 fall to y1 rise) and -2.4 % median, 4 through each input pin. The other IHP designs came to +8.61 % (decoder), +1.86 % (light_load), -0.68 % (ebufn) and +4.57 % (ebufn_bus) worst in that run. The sky130 design is not timed while sky130_fd_sc_hd__a221oi_1 is left out of its library, and the ASAP7 one is not timed because AOI221xp5 names its third input C, and no kit description maps pin names yet. The paths report says both.

## Light loads

Run: the CI build, and for the paths before the change, make paths of commit 47b33dd on the library that the code of commit 419a943 builds.

The lightest load that a cell can drive is the smallest input capacitance of the library, rise or fall: 1.922 fF, sg13g2_buf_1 A (inv_1 A is 2.613 fF fall). kits/ihp-sg13g2.toml names that pin, and every run benches it first. Every load axis goes on below h = 1 in its own steps to the first step at or below it, and a family shares its lightest member's axis.

| cell | size | lightest load ratio | capacitor axis starts at | active axis starts at | index_2 starts at |
|---|---|---|---|---|---|
| 1.86 um cells | 1.86 um | 0.515 | 10^(-2/6) = 0.464 | 10^(-4/12) = 0.464 | 1.922 fF |
| sg13g2_ebufn_2 | 3.72 um | 0.257 | 10^(-4/6) = 0.215 | 10^(-8/12) = 0.215 | 1.922 fF plus Z's own |
| inverter family | 1.86 to 14.88 um | 0.064 (inv_8) | 10^(-8/6) = 0.046 | 10^(-15/12) = 0.056 | 1.922 fF |

make paths times inv_8 and inv_4 each driving one inv_1 input from a 1.2 ns input (tests/cases/light_load.v), where the table before the change was extrapolated:

| path | OpenSTA before | OpenSTA after | ngspice | error before | error after |
|---|---|---|---|---|---|
| a8 rise to y8 rise | 179.4 ps | 157.0 ps | 154.1 ps | +16.4 % | +1.9 % |
| a8 fall to y8 fall | 154.1 ps | 132.4 ps | 130.7 ps | +17.9 % | +1.3 % |
| a4 rise to y4 rise | 190.6 ps | 170.6 ps | 168.7 ps | +13.0 % | +1.1 % |
| a4 fall to y4 fall | 165.6 ps | 146.3 ps | 146.3 ps | +13.2 % | +0.0 % |

The unseen points (tests/cases/unseen_points.csv, drawn again by `gale unseen-points` with seed 2005) now run from each cell's lightest load to h = 100. inv_8's Liberty (doc/samples/sg13g2_inv_8.lib) starts index_2 at 1.922 fF, below one inv_1 input.

## Three-state output

sg13g2_ebufn_2 and sky130_fd_sc_hd__ebufn_2 are left out of the written libraries. Two of them on a lightly loaded bus miss the 10 % path bound by up to 12.2 % on IHP and 20.8 % on sky130, and no Liberty capacitance of Z can hold those paths (Light bus, below). signoff/pending lists both cells with their figures. Each kit still characterises its ebufn_2 and runs its unseen points and disable scan, which list a cell left out apart, and signoff compares IHP's cell file with doc/samples/sg13g2_ebufn_2.lib.

Run: the CI build, and for the probes `Bench.sweep_disable` over the 19 training slews with the hold level and the current share set in turn, at commit 422ac6c.

The disable delay ends when the current into a source that holds Z 5 % of the swing from the opposite rail falls to 10 % of its enabled value for good (finding B7). Probe of the candidates, 1 to Z (A = 1), the vector that jumped before:

| hold level | current share | 1 to Z along slew | slope |
|---|---|---|---|
| 10 % from the driven rail (before) | 10 % | 22.3 to 83.8 ps by 0.1 ns, 46.0 ps at 0.18 ns, 163.4 ps at 1.2 ns | turns twice |
| 10 % from the driven rail | 30 % | 18.6 ps at 0.02 ns to -28.5 ps at 1.2 ns | turns once, falls below zero |
| 5 % from the opposite rail (chosen) | 10 % | 25.2 ps at 0.02 ns to 60.5 ps at 1.2 ns, dipping to 24.3 ps at 0.1 ns | rises but for the dip |
| 5 % from the opposite rail | 20 % | 16.8 ps at 0.02 ns to -83.4 ps at 1.2 ns | falls, below zero |
| the kit's table | | 27.6 ps at 0.0186 ns to 59.0 ps at 1.263 ns | rises |

0 to Z (A = 0) rises smoothly from 39.4 to 169.3 ps with the chosen measure. Halving or doubling the hold level moved the delay by at most 0.73 of the fit share (1.11 ps at 1.2 ns, 1 to Z), and every gale run of ebufn_2 repeats that probe at 0.02, 0.26 and 1.2 ns.

Second measures of the CI build:

- Z charge over swing with TE_B high: 5.110 fF rise and 4.894 fF fall, mean over A, against 4.868 fF from the time constant of charging through 10 kOhm.
- Z's delay-equivalent capacitance with TE_B high, which the Liberty carries (mean over A): 3.555 fF rise and 3.887 fF fall. Through sg13g2_nand2_1 as the driver each state's value came within 4.5 % of the value through sg13g2_inv_1.

### Z capacitance

A disabled ebufn_2 loads its bus through the output stack's transistor that its A turns on: with A low the nMOS XN2 joins Z to net4, with A high the pMOS XP3 joins it to net2. An nMOS passes a low level well and a pMOS a high one, so on a rising Z net4 takes its charge early and net2 only once Z is a threshold above ground, and on a falling Z the other way round. Charge over swing counts every bit of that charge at the driver's 50 % point, and it is larger with A high, where the bus rises sooner. The Liberty carries the delay-equivalent capacitance of Z instead (decks/zcap_equivalent.sp, `Bench.output_equivalent`): the capacitor that gives the kit's inv_1, driving Z from a 0.1 ns ramp, the same 50 % delay, found in each state that floats Z and averaged over them. The CI build's values, fF, rise and fall (build/results/CORNER/CELL.pins.json, output_measures):

| kit | state | delay-equivalent | through nand2_1 | charge over swing |
|---|---|---|---|---|
| IHP | A = 0 | 4.778, 2.192 | 4.817, 2.235 | 4.498, 4.510 |
| IHP | A = 1 | 2.332, 5.583 | 2.341, 5.835 | 5.722, 5.277 |
| IHP | mean (the Liberty's) | 3.555, 3.887 | | 5.110, 4.894 |
| sky130 | A = 0 | 3.017, 1.025 | 3.033, 1.032 | 2.561, 2.548 |
| sky130 | A = 1 | 1.070, 3.606 | 1.070, 3.741 | 3.165, 3.011 |
| sky130 | mean (the Liberty's) | 2.044, 2.315 | | 2.863, 2.780 |

tests/test_bench.py checks at IHP ebufn_2, as a second reading by the circuit, that the rise value is the larger with A low and the fall value with A high, each by more than half again, which a swapped edge or state turns round, and every run finds each state's value again through nand2_1 within 25 %. A Liberty capacitance cannot follow the state of A, so the mean reads a rising bus 1.2 fF heavy with A high and 1.2 fF light with A low.

`.venv/bin/python doc/tools/bus_loads.py` runs IHP's ebufn_bus path te_b1 fall to bus rise (A of the enabled driver high, 0.1 ns ramp) in ngspice on the bus's loads one part at a time, on the CI build:

| load on the bus | delay, ps |
|---|---|
| inv_4 and the disabled ebufn_2, A high | 90.32 |
| inv_4 and the disabled ebufn_2, A low | 98.23 |
| inv_4's carried capacitance 11.09f and the disabled ebufn_2, A high | 95.00 |
| inv_4's delay-equivalent capacitance 9.417f and the disabled ebufn_2, A high | 90.04 |
| inv_4 and Z's delay-equivalent capacitance with A high, 2.332f | 90.02 |
| inv_4 and Z's delay-equivalent capacitance with A low, 4.778f | 97.42 |
| the load that OpenSTA adds up, less the enabled Z's own: 11.09f plus 3.555f | 98.40 |

The real loads agree with the capacitances that the build measured for them, inv_4's delay-equivalent one and Z's in the state that the bus holds, within 0.3 ps with A high and 0.8 ps with A low. make paths' OpenSTA gives this path 98.70 ps, 0.3 % above ngspice on OpenSTA's own load, so the Liberty's table is not the cause of the path's +9.28 %: the inv_4's stage-equivalent capacitance and Z's mean are.
- Disable delay at 0.1 ns: 0 to Z 67.46 ps against the hold source and 65.70 ps through 200 Ohm to the hold level, less 2.35 ps of RC. 1 to Z 24.31 ps and 22.33 ps, less 2.25 ps.
- The ebufn_2 unseen points came to 0.33 and 0.43 of the bound (capacitor and active load), with the disable groups in them.

In the signoff run of this build (`signoff run signoff/gale.toml`), signoff failed eight arcs items on Z's tables, all on the side of a table that reads fast. signoff simulates the index value as the external capacitor, where the library indexes by the external capacitor plus Z's own (3.555 fF rising, 3.887 fF falling), as OpenSTA looks it up (finding R7). Evaluated at signoff's external load, the fitted model agrees with signoff's ngspice value on each within 1.7 %:

| item | slew, index value | table | signoff's ngspice | model at signoff's load |
|---|---|---|---|---|
| slew/A-Z@!TE_B/fall/between | 0.9597 ns, 17.14 fF | 72.1 ps | 79.93 ps | 79.53 ps (-0.5 %) |
| delay/A-Z@!TE_B/rise | 0.2584 ns, 5.478 fF | 138.3 ps | 151.1 ps | 151 ps (0.0 %) |
| slew/A-Z@!TE_B/rise | 0.2584 ns, 5.478 fF | 30.13 ps | 41.59 ps | 41.83 ps (+0.6 %) |
| delay/TE_B-Z~neg/fall | 0.09285 ns, 5.81 fF | 78.1 ps | 86.66 ps | 88.13 ps (+1.7 %) |
| slew/TE_B-Z~neg/fall | 0.09285 ns, 5.81 fF | 18.71 ps | 28.94 ps | 29.27 ps (+1.2 %) |
| slew/TE_B-Z~neg/fall/between | 0.2961 ns, 31.82 fF | 89.32 ps | 99.41 ps | 98.98 ps (-0.4 %) |
| delay/TE_B-Z~neg/rise | 0.05566 ns, 41.45 fF | 150.9 ps | 159.5 ps | 161 ps (+0.9 %) |
| slew/TE_B-Z~neg/rise | 0.05566 ns, 41.45 fF | 165.1 ps | 180.9 ps | 179.3 ps (-0.9 %) |

In that build make paths timed ebufn_2 alone within 6.02 % and on the ebufn_bus design within 9.28 % at every side vector (Paths), which stood in for these items. With ebufn_2 left out, signoff judges it as a cell that the library lacks.

### Light bus

make paths' light_bus_fast and light_bus designs put two ebufn_2 (u1, u2) on one bus read by one inv_1, with nothing on the inv_1's output. u2's A holds the level that the bus goes to, and its TE_B falls. u1 is disabled with its A low or high, either from the start with the bus held at the opposite rail through 10 MOhm (settled), or just after it drove the bus to the opposite rail (handed over: its TE_B rises from 100 to 150 ps, its A takes its level between 200 and 250 ps, and u2's TE_B starts to fall at 400 ps). IHP at a 20 ps enable, with the code of commit fe17b07 on the libraries of 4b1de49:

| bus | u1's A | u1 | ngspice ps | OpenSTA ps | error | capacitor in place of u1 that gives the same delay, fF |
|---|---|---|---|---|---|---|
| rise | low | settled | 50.76 | 48.7 | -4.05 % | 4.76 |
| rise | low | handed over | 55.12 | 48.7 | -11.64 % | 6.23 |
| rise | high | settled | 43.40 | 48.7 | +12.22 % | 2.31 |
| rise | high | handed over | 51.64 | 48.7 | -5.70 % | 5.06 |
| fall | low | settled | 58.56 | 63.0 | +7.58 % | 2.15 |
| fall | low | handed over | 68.06 | 63.0 | -7.44 % | 6.22 |
| fall | high | settled | 66.40 | 63.0 | -5.12 % | 5.48 |
| fall | high | handed over | 70.57 | 63.0 | -10.73 % | 7.35 |

The capacitors come from a scratch deck (not committed) that ran u2 and the inv_1 with a capacitor of 0 to 8 fF, in 0.5 fF steps, in place of u1. In the settled rows they lie within 0.11 fF of Z's delay-equivalent values through inv_1 (Z capacitance, above). At 50 ps the worst path is the settled rise with A high, +10.30 %.

The load of the disabled driver depends on its A, as Z capacitance above shows, and on its history. The inner nodes of its off output stack float and keep what driving and disabling left on them. Handed over with A high, net4 stands at -0.335 V and net2 at 0.481 V just before u2's TE_B falls, against 0.001 V and 0.189 V settled, and the bus itself at -0.227 V, pulled below ground as u1's A rose. OpenSTA gives each row one figure whatever u1's state, so on the rising bus one figure would have to lie within 10 % of both 43.40 and 55.12 ps. The best, 48.56 ps, is 11.9 % from both, Rewriting Z's capacitance in a copy of the Liberty, from 0.3 to 1.6 times its value in steps of 0.1 (0.4 and 1.5 left out), found no value that holds every light-bus path. The rising bus's worst error was least at the Liberty's own value on IHP (12.22 %) and at 1.1 times it on sky130 (18.26 %). sky130's ebufn_2 spans 55.64 to 78.87 ps on the rising bus at its 10 ps enable, against OpenSTA's 62.5 ps.

### Disable delay below 0.2 ns

The 1 to Z disable delay turns over twice below 0.1 ns (finding B13). Direct runs of the disable bench every 1 ps of slew give 25.1 ps at 0.02 ns, 27.6 ps at 0.03 ns, a flat stretch to 27.7 ps at 0.033 ns, a peak of 29.8 ps at 0.036 ns, 27.4 ps at 0.045 ns and 23.8 ps near 0.09 ns, after which it rises slowly. The peak stayed within 0.01 ps with the step cap at 0.1 ps, and the hold current crosses 10 % once there, so the peak belongs to the measure and not to the solver.

We measured the disable bench's step error first. `Bench.sweep_disable` over the 19 training slews of ebufn_2, at each cap against a cap of 0.2 ps, in a script at commit 1a858eb:

| step cap | worst delay error | worst turn-off time error |
|---|---|---|
| 10 ps (before) | 1.79 % (1 to Z at 0.1 ns) | 8.52 % (0 to Z at 0.1 ns) |
| 5 ps | 0.78 % | 2.93 % |
| 2 ps | 0.23 % | 0.82 % |
| 1 ps (chosen) | 0.07 % | 0.28 % |

The dense scan (`gale disable-scan sg13g2_ebufn_2`, make disable-scan) runs ngspice at the quarter points and the middle of every training interval from 0.02 to 0.2 ns. It judges the model at the middle of every load-ratio interval on both load kinds, and the written tables as OpenSTA looks them up, against the bound of 5 % or 2 ps. Run with the scan of commit 679bf42:

| model | slews | entries | failed | worst of the model | worst of the Liberty |
|---|---|---|---|---|---|
| CI sample build at commit 1a858eb (19 training slews, 10 ps cap) | 16 | 128 | 6 | 1.68, 1 to Z at 0.0375 ns (26.04 ps against 29.40 ps) | 1.68, the same point |
| `gale run --active all sg13g2_ebufn_2` at commit 679bf42 | 55 | 660 | 0 | 0.51, 1 to Z turn-off time at 0.02125 ns (20.98 ps against 21.99 ps) | 0.52, 1 to Z at 0.03625 ns (28.72 ps against 29.75 ps) |
| `make lib unseen disable-scan` (CI sample) at commit 679bf42 | 55 | 440 | 0 | 0.51, as above on the capacitor load | 0.52, as above |

- The point that the second draw found (0.0382 ns, active load, h 1.049) now reads 28.86 ps against 29.24 ps, 0.19 of the bound, where it read 26.02 ps against 29.27 ps.
- The 1 to Z delay takes the 22x4 rung on both load kinds, at 0.61 of the in-sample target. The other three disable quantities stay on 4x4.
- ebufn_2's Liberty grows from 13 by 15 to 15 by 15 points (24,534 to 27,679 bytes), and its worst interpolation share stays 0.98 (the enable delay). Its unseen points came to 0.30 of the bound on the capacitor load, where they came to 0.33. The Liberty of the other ten cells of the CI sample is byte for byte as before.

## Active load against capacitor load

Run: the CI build. Each figure is the median (and range) over all training points of active-load delay or slew over capacitor-load delay or slew at equal h.

| cell | delay | slew |
|---|---|---|
| sg13g2_inv_1 | 0.876 (0.743 to 0.988) | 0.988 (0.771 to 1.304) |
| sg13g2_inv_8 | 0.871 (0.741 to 0.980) | 0.984 (0.761 to 1.306) |
| sg13g2_o21ai_1 | 0.868 (0.749 to 0.969) | 1.056 (0.801 to 1.289) |
| sg13g2_a221oi_1 | 0.873 (0.746 to 0.979) | 1.086 (0.793 to 1.275) |
| sg13g2_mux2_1 | 0.929 (0.785 to 0.992) | 0.964 (0.840 to 1.280) |
| sg13g2_nand2_1 | 0.873 (0.750 to 0.964) | 1.026 (0.815 to 1.301) |
| sg13g2_nor2_1 | 0.871 (0.745 to 0.962) | 1.039 (0.783 to 1.278) |
| sg13g2_buf_1 | 0.911 (0.765 to 0.985) | 0.965 (0.801 to 1.276) |
| sg13g2_ebufn_2 | 0.950 (0.597 to 1.000) | 1.000 (0.813 to 1.276) |

A real gate load is about 13 % faster than its charge-over-swing capacitor, and its output slew is up to 30 % slower where the load inverters switch inside the output edge.

## Error histograms

Run: `make histograms` after the sign-off run of the CI build, written to build/reports/hist_kit.png and hist_unseen.png. Each figure gives the number of table entries or points, then the median and worst of the absolute error.

| class | against the kit, delay | against the kit, slew | unseen points, delay | unseen points, slew |
|---|---|---|---|---|
| negative_unate | 5328, 5.14 %, 54.11 % | 5328, 5.32 %, 48.13 % | 312, 0.14 %, 1.63 % | 312, 0.07 %, 3.39 % |
| positive_unate | 912, 2.32 %, 13.90 % | 912, 3.01 %, 29.69 % | 144, 0.13 %, 0.46 % | 144, 0.07 %, 2.82 % |
| non_unate groups | 1184, 1.75 %, 17.22 % | 1184, 1.71 %, 11.69 % | 144, 0.14 %, 0.95 % | 144, 0.07 %, 2.19 % |
| three_state_enable | 338, 9.03 %, 67.72 % | 338, 5.62 %, 39.87 % | 24, 0.15 %, 1.22 % | 24, 0.06 %, 0.66 % |
| three_state_disable | not in signoff's reference file | not in signoff's reference file | 24, 0.08 %, 2.15 % | 24, 0.11 %, 2.98 % |

The kit's tables run from 1 fF and to 2.5 ns, beyond our grids (the lightest load to C(100), 0.02 to 1.2 ns). signoff compares them where both are defined.

## CharLib as a peer

Run: `make charlib` in the CI build, written to build/reports/arcs_vs_charlib.md, and `gale charlib-timing sg13g2_nand2_1` at commit 11e6655 on one core while the CI build used two others.

CharLib 1.0.0 (PyPI) ran on the kit's function strings, in its own virtual environment with PySpice 1.5, one process a cell. It gave a Liberty for 10 of the 12 cells:

| cell | GALE groups | CharLib groups | differences |
|---|---|---|---|
| inv_1, inv_2, inv_4, inv_8, buf_1 | 1 each | 1 each | 1 each |
| o21ai_1 | 5 | 3 | 10 |
| a221oi_1 | 21 | 5 | 42 |
| xnor2_1 | 4 | 2 | 8 |
| nand2_1, nor2_1 | 2 each | 2 each | 4 each |
| mux2_1, ebufn_2 | 6 and 3 | none | CharLib gives no Liberty |

- CharLib writes one group per arc, with no when string and no timing_sense, where GALE writes one group per sensitising vector with its when and sense. Every difference of the report is one of these two, so the arcs (which pins time which output) agree on all ten cells.
- For mux2_1 CharLib drives A0 with A1 = 0 and S = 1, where X cannot switch, and stops when its measure fails. For ebufn_2 it floats TE_B, which the function A does not name, so Z floats. Both stand in signoff/pending.
- CharLib takes a function's operands from a Python set, so which pins its stored test vectors land on follows the hash seed. With seeds 2 and 3 it stopped on o21ai_1 as on mux2_1. make charlib fixes the seed at 0.
- PyPI's PySpice leaves out the measures that CharLib reads, and fails a command on any note that ngspice 45 writes to stderr. peers/charlib_run.py fills both gaps, and its .spiceinit holds libngspice to one thread: on two cores, two CharLib runs with an OpenMP thread per core spun for ten minutes where one thread each takes 25 s.

Timing on sg13g2_nand2_1 at equal slews (0.02, 0.1, 0.34, 0.66 and 1.2 ns, given to CharLib as the whole ramp, slew / 0.6) and loads (2, 5, 10, 30 and 100 fF), one process each:

| tool | points | CPU seconds | points per CPU second |
|---|---|---|---|
| CharLib 1.0.0 | 100 | 43.88 | 2.28 |
| GALE sweep deck | 100 | 3.18 | 31.46 |

A point is one edge of one side state at one slew and load, and CharLib's seconds also hold its input capacitance runs. At the 12 shared points of the comparison (both arcs, both delays, at 0.02 ns and 2 fF, 0.34 ns and 10 fF, 1.2 ns and 100 fF), CharLib's delays lie within 0.94 % of GALE's, the largest difference at the fastest slew and lightest load (B rise, 29.42 against 29.70 ps).

## First cells at typ (earlier run)

CI run at commit 33fbea3, before the extra slews and the step rule: inv_1 and o21ai_1 passed logic, arcs (52 of 52 items) and reference, with a kit median of 4.85 %. The o21ai_1 slew item B1 rising with A1&!A2 came within 2 % of its bound (71.0 ps against 74.7 ps). That led to the findings B1, B3 and B4 of doc/design_review.rst.

## sky130 library

Run: the CI build of commit e7a6512 (`env HOME= CI=true taskset -c 0,1 bash .ci/run` on a clean clone, alone on the machine). The 12 sky130 counterparts run on the capacitor load at tt (1.8 V, 25 C) with kits/sky130hd.toml, and the decoder's cells also on the active load with one vector for each input pin and sense. Their training slews are the first release's 19, stretched from 0.02 to 1.2 ns onto the kit's 0.01 to 1.5 ns. The load ratios reach down to the library's lightest pin, 0.8534 fF (mux2_1 A1). c_in is 0.0012377 pF/um by charge over swing on sky130_fd_sc_hd__inv_1 and 0.0012457 pF/um by a step through 10 kOhm.

| cell | templates, largest grid | file bytes | worst signoff arcs item that passed (share of the 5 % or 2 ps bound) | fit worst in-sample, capacitor | worst unseen point (share of the bound) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 2, 15 x 21 | 11,421 | 1.07 %, delay/A-Y/fall/between (0.18) | 1.96 % / 1.74 ps | 0.54 |
| sky130_fd_sc_hd__inv_2 | 2, 16 x 22 | 11,801 | 3.46 %, delay/A-Y/fall/between (0.29) | as inv_1, one family fit | 0.35 |
| sky130_fd_sc_hd__inv_4 | 2, 15 x 21 | 11,268 | 1.25 %, delay/A-Y/rise/between (0.25) | as inv_1, one family fit | 0.22 |
| sky130_fd_sc_hd__inv_8 | 2, 16 x 22 | 12,137 | 1.36 %, slew/A-Y/rise/between (0.27) | as inv_1, one family fit | 0.21 |
| sky130_fd_sc_hd__o21ai_1 | 6, 17 x 18 | 39,970 | 1.79 %, slew/A2-Y@!A1&B1/rise/between (0.36) | 2.00 % / 2.81 ps | 0.54 |
| sky130_fd_sc_hd__a221oi_1, left out | 10, 10 x 11 | 49,716 | not in the library | 1.97 % / 3.08 ps | 0.39 |
| sky130_fd_sc_hd__mux2_1 | 6, 10 x 9 | 21,112 | 1.40 %, slew/S-X@!A0&A1/fall (0.21) | 1.67 % / 3.64 ps | 0.24 |
| sky130_fd_sc_hd__xnor2_1 | 4, 15 x 15 | 23,189 | 2.18 %, slew/B-Y@A/fall/between (0.26) | 1.67 % / 2.42 ps | 0.21 |
| sky130_fd_sc_hd__ebufn_2 | 4, 10 x 11 | 15,569 | 4.62 %, delay/A-Z@!TE_B/rise/between (0.92) | 7.30 % / 0.99 ps | 0.28 |
| sky130_fd_sc_hd__nand2_1 | 4, 15 x 16 | 16,797 | 1.26 %, slew/B-Y@A/rise/between (0.25) | 3.94 % / 0.99 ps | 0.46 |
| sky130_fd_sc_hd__nor2_1 | 4, 17 x 17 | 18,866 | 1.31 %, slew/B-Y@!A/fall (0.26) | 1.97 % / 1.28 ps | 0.31 |
| sky130_fd_sc_hd__buf_1 | 2, 12 x 6 | 4,838 | 0.60 %, slew/A-X/rise (0.09) | 1.81 % / 0.76 ps | 0.30 |

- signoff/gale-sky130.toml ends in SIGNOFF OPEN with everything that fails on the pending list: logic 11 of 11, liberty 37 of 38 and arcs 196 of 208. The kit median (kit_median_error_tt_plain_pct) is 10.07 % against the specification's 25 %.
- a221oi_1 is left out as IHP's is. Grids of their own miss 3.55 times at 49,768 bytes, its own allowances 2.43 times at 49,807 bytes and one merged pair 2.30 times at 49,716 bytes, and the three would meet at 139,419, 99,830 and 93,891 bytes.
- The 12 arcs items that fail are ebufn_2's, on tables of Z (finding R7), as with IHP. signoff places the index value as the external load, where the library indexes external load plus Z's own 2.8 to 2.9 fF. Evaluated at signoff's external load, the model came within 1.9 % of signoff's ngspice on every one (a run of the model on the build of the same code before this commit). They stand in signoff/pending as 'tool:' rows, with make paths standing in.
- make unseen judged 2,880 entries at the sky130 points of tests/cases/unseen_points_sky130hd.csv (drawn by `gale --kit sky130hd unseen-points`, seed 2005) with none failed. The worst were 0.39 of the bound on the capacitor load and 0.54 on the active load (o21ai_1 B1 fall_transition). The groups that the sample leaves off the active load are listed and not played back.
- The disable scan of sky130 ebufn_2 came to 0.58 (model) and 0.63 (Liberty) of the bound over 55 slews.
- make paths maps the decoder onto the sky130 library with Yosys, each output loaded by sky130_fd_sc_hd__inv_4, and renames the cells of the other netlists to the kit's. The decoder gave 32 paths, 4 through o21ai_1 A1, worst +5.05 %. light_load gave 4 paths, worst +1.11 %, ebufn 4 paths, worst -1.67 %, and ebufn_bus 8 paths, worst +4.45 %. All are within the specification's 10 %, and OpenSTA read every SDF back with no warning. Since the ASAP7 counterparts, each design's input slew is stretched onto the kit's span like the training slews (0.1 ns to 0.111 ns and 1.2 ns to 1.5 ns for sky130). make paths with the code of commit ce64caa, on this build, gave a worst of +4.87 % (decoder), +0.68 % (light_load), -1.61 % (ebufn) and +4.46 % (ebufn_bus).
- The step errors against a step rule five times finer are 0.19 to 0.36 %, within the 0.5 % share.

### CI with both kits

The same run took 1,990 s for make check (33.2 minutes), alone on the machine, and passed with rc 0. Its last lines are the pending rows, ending with build:next-corners.

| phase | seconds or core-seconds |
|---|---|
| IHP `gale run` | 624 s wall, 1,239 core-s (capacitor 716, active 214, pins 76, checks 73, fits 116, Liberty 45) |
| sky130 `gale run` | 734 s wall, 1,434 core-s (capacitor 580, active 246, pins 206, checks 166, fits 159, Liberty 77) |
| longest chains | a221oi_1's capacitor sweep, fit and Liberty, 356 s (IHP) and 316 s (sky130) |
| IHP signoff with both faults | faults 192 s |

When CI built IHP alone, the whole script took 25.2 minutes (commit b138c7c). The sky130 `gale run` alone took 12.2 minutes of wall time here, above the plan's 8 to 12 minutes for each further kit before its other steps are counted. The whole run stays within the plan's 45 minutes on two cores.

## ASAP7 library

Run: `gale --kit asap7 run` on all 10 counterparts at commit d96826e, with the decoder's cells on the active load at one vector for each input pin and sense, then `merge`, `signoff run signoff/gale-asap7.toml` (with all 10 cells in its list), and `unseen` and `paths` with the code of commit ce64caa, on eight cores of this machine with nothing else running. The corner is tt (0.7 V, 25 C) from kits/asap7.toml, whose header comes from the platform's asap7sc7p5t_INVBUF_RVT_TT Liberty (1ps, 1ff, slews 10 to 90 %). The training slews are the first release's 19, stretched onto 5 to 320 ps, and each ramp lasts the slew over 0.8. c_in is 0.00010245 pF a fin by charge over swing on INVx1 and 0.00010274 pF a fin by a step through 10 kOhm. The lightest pin of the library is NOR2xp33 A at 0.2365 fF.

| cell | templates, largest grid | file bytes | fit worst in-sample, capacitor | worst unseen point (share of the bound) |
|---|---|---|---|---|
| INVx1_ASAP7_75t_R | 2, 8 x 13 | 4,929 | 1.70 % / 3.49 ps | 0.35 |
| INVx2_ASAP7_75t_R | 2, 8 x 14 | 5,059 | as INVx1, one family fit | 0.26 |
| INVx4_ASAP7_75t_R | 2, 8 x 14 | 4,958 | as INVx1, one family fit | 0.28 |
| INVx8_ASAP7_75t_R | 2, 9 x 13 | 5,372 | as INVx1, one family fit | 0.24 |
| OAI21xp5_ASAP7_75t_R | 6, 9 x 13 | 18,009 | 2.83 % / 0.96 ps | 0.44 |
| AOI221xp5_ASAP7_75t_R | 10, 9 x 9 (its own allowances) | 43,244 | 10.60 % / 1.00 ps | not played back |
| XNOR2xp5_ASAP7_75t_R | 4, 7 x 12 | 11,453 | 2.13 % / 1.00 ps | not played back |
| NAND2xp5_ASAP7_75t_R | 4, 9 x 12 | 8,401 | 3.37 % / 0.85 ps | 0.27 |
| NOR2xp33_ASAP7_75t_R | 4, 9 x 9 | 7,463 | 9.38 % / 0.94 ps | 0.37 |
| BUFx2_ASAP7_75t_R | 2, 8 x 7 | 3,540 | 3.52 % / 0.65 ps | not played back |

- signoff/gale-asap7.toml ended in SIGNOFF PASS on the 10-cell library: liberty 34 of 34, logic 10 of 10, arcs 312 of 312 and reference 1 of 1. The kit median (kit_median_error_tt_plain_pct) is 2.68 %, against the 10 % that the locked limits set for an extracted netlist (finding E5).
- The in-sample worst of NOR2xp33 (9.38 %) and AOI221xp5 (10.60 %) lie on light loads where the slew is a few ps, so the 1 ps floor of the fit's share binds. Both are within the share.
- make unseen judged 1,152 entries at the points of tests/cases/unseen_points_asap7.csv (drawn by `gale --kit asap7 unseen-points`, seed 2005) for the seven cells of the CI sample, with none failed and a worst of 0.44 of the bound. The playback of the other three was stopped after BUFx2's active-load points had run for 14 minutes, so it is not reported here.
- make paths maps the decoder onto the ASAP7 library with Yosys, each output loaded by INVx4_ASAP7_75t_R, at a 26.4 ps input slew (0.1 ns stretched onto the kit's span). It gave 32 paths, 4 through OAI21xp5 A1, worst -6.66 % (en0 fall to y_n[2] rise). light_load, INVx8 and INVx4 each driving one INVx1 from a 320 ps input, gave 4 paths, worst +6.77 %. Both are within the specification's 10 %, and OpenSTA read both SDF files back with no warning. The library has no three-state cell, so the ebufn designs have no ASAP7 netlist.
- The step errors against a step rule five times finer are 0.25 to 0.35 %, within the 0.5 % share.
- The reader finds every function of the kit's Liberty (0 differences) and every arc and sense. The kit writes no when string on the single-vector arcs of NAND2xp5, NOR2xp33 and OAI21xp5, and writes a default group beside the conditional groups of OAI21xp5 B and every AOI221xp5 input.

What the kit asked of the benches, found on the runs that led to this one, with the measure behind each:

| finding | what stopped | what the kit description does |
|---|---|---|
| BUFx2's operating point with A low | gmin and source stepping reached a NaN in BSIM-CMG, and 300 Newton iterations settled on Y at -38 mV with 52 uA into A | a 10 GOhm shunt on every node (`.option rshunt=1e10`). On AOI221xp5's sweep at two slews (630 points) it moved delays and slews by a median of 0.05 % and at most 0.52 % |
| a heavy load after a fast ramp | "timestep too small" on a node inside a stack, when the step cap that follows the slow output edge spans the 6 ps ramp | the cap is held to a quarter of the ramp (ramp_steps = 4), and a twentieth in the step check's reference. INVx8 at 5 ps and h = 14.7 was 0.50 % from the finer step before it |
| transients that still stop | OAI21xp5, NAND2xp5 and XNOR2xp5 points, at one 11.7 ps slew and varying loads | every kit: a transient whose output edge has not passed its far slew threshold runs once more with a cap five times finer, and only then is measured. On OAI21xp5's failing vector, a run ten times finer came within 0.26 % of the normal step at every point that ran, where Gear integration was off by up to 0.85 %, so the trapezoidal rule stays |
| an OSDI device's m at h = 100 | 22 Newton iterations a time point on the active load | the active load scales the load inverter's nfin (active_load.scales = "nfin"), with the same delays to six digits at h = 30 and 100 and 2 iterations a point |
| a fanout of m=4 | ngspice hands a subcircuit's m to the extracted net subcircuits inside, which do not take it | in an extracted netlist the pin benches write the four load inverters one by one |
| the charge decks' 10 ps cap | INVx1's charge over swing came out 3 % apart between its edges | the charge and equivalent-capacitance decks take the first release's slew and caps stretched onto the kit's span (2.6 ps for ASAP7), which brings the edges within 0.2 % and c_in within 0.3 % of the step measure |

### CI sample and time

The run took 1,185 s of wall time on eight cores, with 2,707 core-seconds of jobs: active-load sweeps 1,626 (BUFx2 alone 1,109, its longest chain), capacitor-load sweeps 814 (AOI221xp5 394), checks 207 and fits 46. CI builds the decoder's cells (the inverter family, NAND2xp5, NOR2xp33 and OAI21xp5) on both load kinds, whose benches took 793 core-seconds, and BUFx2 on the capacitor load (170 core-seconds of sweep and checks), because Yosys's abc stopped with status B when the decoder was mapped onto a library without a buffer. AOI221xp5 and XNOR2xp5 are built by make release, which signoff/gale-asap7-release.toml judges with the whole cell list.

The CI run of commit 16ef311 (`env HOME= CI=true taskset -c 0,1 bash .ci/run` on a clean clone) passed with rc 0, and make check took 1,532 s (25.5 minutes) for the three kits. Other runs shared the machine on other cores for about 2 of those minutes. The ASAP7 `gale run` took 340 s of wall time on the two cores, with 671 core-seconds of jobs (active 258, capacitor 150, pins 169, checks 76, fits 16). signoff/gale-asap7.toml on the eight cells of the sample ended in SIGNOFF PASS: liberty 28 of 28, logic 8 of 8, arcs 112 of 112 and reference 1 of 1, with a kit median of 2.95 %. make unseen judged 1,200 ASAP7 entries with none failed, worst 0.44 of the bound (OAI21xp5), and make paths gave the figures above.

### Why BUFx2's active sweeps are slow

BUFx2_ASAP7_75t_R's active sweep took 1,109 core-seconds on a quiet machine against INVx8's 137, and its active_fo1 sweep 3,189 s beside a CI run. A study on its own decks, cut to the 5 ps slew over every load ratio and run with ngspice's `rusage` after each transient (one core, shared machine), found the cause in the edges that start with A low:

| transient, active load, 5 ps | accepted steps | rejected steps | iterations | CPU s |
|---|---|---|---|---|
| BUFx2, A rising | 807 | 197 | 21,700 | 2.30 |
| BUFx2, A falling | 270 | 0 | 629 | 0.10 |
| INVx8, A rising | 500 | 0 | 1,073 | 0.32 |
| INVx8, A falling | 515 | 0 | 1,106 | 0.30 |

- With A held low before the ramp, BUFx2 took 16 iterations a step against INVx8's 2. The supply current (0.29 nA) and the current into A (1.6 pA) move by 10 to 30 pA from step to step, past ngspice's branch-current tolerance (reltol times the current plus abstol, about 1.3 pA here), so Newton fails and the step is cut. One active_fo1 point (h = 0.83, A rising) took 916 s with 59,931 rejected steps in 125 ps.
- The load inverter is not the cause: a 3 fF capacitor in its place was slower still. Each of abstol = 1e-10, VSS tied to ground without its source, or gidlmod = 0 in the models brought BUFx2 to 2 iterations a step.
- abstol = 1e-10 in the kit's options is not taken. With it, BUFx2's sweeps took 108 s (active) and 100 s (active_fo1), its capacitor sweep 46 s and its checks 15 s (181 and 122 s in the CI run of commit 0dd44de), and the cut decks' delays and slews moved by 0.11 % at most. But in a build of the ASAP7 CI sample with it (`GALE_BUILD=/tmp/afix gale --kit asap7 run`, two shared cores), OAI21xp5's active sweep stopped at vector 2 (B), 5 ps, after h = 6.8: the transient and its retry with a five times finer cap both ended with "Timestep too small" at 0.1 ps on the internal node n_m0_d, so its measures failed. abstol = 1e-11 still left 532 rejected steps on BUFx2. The release time of ASAP7 therefore keeps BUFx2's sweeps as its longest jobs until a setting is found that serves both cells.

## GALE's own propagation

Run: make propagation in the CI run of commit 87ee76d (`env HOME= CI=true taskset -c 0,1 bash .ci/run` on a clean clone), written to build/reports/propagation_typ.md, propagation_sky130hd_tt.md and propagation_asap7_tt.md. Yosys maps rtl/decoder.v and rtl/adder.v (a two-bit ripple-carry adder, whose carry reconverges with the operands in the upper sum bit) onto each kit's library, on the cells that the build holds on both active loads. Each output drives the kit's inv_4 counterpart. GALE propagates arrival and slew on its active-load models at k_sr = 0, 0.5 and 1 (finding T1), OpenSTA times the same events with GALE's Liberty, and ngspice runs them on the kit's cell netlists. A critical path is the latest path that OpenSTA reports to an output edge with every input at 0.1 ns (stretched onto the kit's span), timed with that input alone switching and the others held at the first side levels that give the edges. The specification's 10 % bound applies to GALE's arrival at every k_sr and to OpenSTA's on every critical path.

Critical paths, arrival against ngspice, worst and mean of the absolute error:

| kit | design | output edges | GALE, every k_sr | OpenSTA with GALE's Liberty |
|---|---|---|---|---|
| IHP SG13G2 typ | decoder | 8 | 7.26 %, 4.52 % | 5.91 %, 1.73 % |
| IHP SG13G2 typ | adder | 6 | 7.53 %, 5.38 % | 4.28 %, 2.22 % |
| sky130_fd_sc_hd tt | decoder | 8 | 4.52 %, 2.53 % | 5.23 %, 3.61 % |
| sky130_fd_sc_hd tt | adder | 6 | 5.09 %, 3.72 % | 8.35 %, 6.07 % |
| ASAP7 tt | decoder | 8 | 8.63 %, 3.97 % | 7.55 %, 3.40 % |
| ASAP7 tt | adder | 6 | 2.09 %, 0.89 % | 9.38 %, 7.22 % |

Every critical path is within the bound on every kit. The talk's mean on critical paths is 4.23 %, and the six means of GALE's column run from 0.89 to 5.38 %. Each critical path switches one input, and no gate on it met two candidates, so the three k_sr gave the same figure on each. The same bound applies to the OpenSTA column. The IHP rows of this table and of the stated events' below come from `make propagation` on the CI build of commit 1415676, with IHP's stage-equivalent pin capacitance through a driver sized to the pin and ebufn_2's delay-equivalent Z capacitance in the Liberty; the sky130 and ASAP7 rows are from the run named above and were not run again.

Stated events (tests/cases/events_decoder.csv and events_adder.csv), mean absolute arrival error against ngspice over 9 decoder and 6 adder output edges:

| kit | design | k_sr 0 | k_sr 0.5 | k_sr 1 | OpenSTA |
|---|---|---|---|---|---|
| IHP SG13G2 typ | decoder | 61.10 % | 61.09 % | 61.09 % | 63.00 % |
| IHP SG13G2 typ | adder | 27.55 % | 27.55 % | 27.55 % | 28.52 % |
| sky130_fd_sc_hd tt | decoder | 65.48 % | 65.48 % | 68.98 % | 66.17 % |
| sky130_fd_sc_hd tt | adder | 21.25 % | 21.25 % | 20.39 % | 21.10 % |
| ASAP7 tt | decoder | 70.24 % | 69.53 % | 70.24 % | 67.16 % |
| ASAP7 tt | adder | 28.00 % | 28.00 % | 26.63 % | 24.30 % |

The large figures come from events whose output edge the earlier of two inputs sets, because that input alone takes the gate to its controlling level. In address_up on IHP, a0 rises at 0 ns and a1 at 0.1 ns, ngspice gives y_n[0] rise at 0.082 ns, and every k_sr and OpenSTA take the later input, at 0.36 ns (+340 %). The weighting chooses among the latest candidates and cannot choose the earliest, as static timing does not.

The k_sr changed the arrival on 9 output edges of the stated events over the three kits (against ngspice):

| kit | event | output | k_sr 0 | k_sr 0.5 | k_sr 1 | OpenSTA |
|---|---|---|---|---|---|---|
| IHP | enable_on | y_n[1] fall | +6.4 % | +3.5 % | +3.5 % | +15.6 % |
| IHP | slow_first | y_n[3] fall | -24.3 % | -32.7 % | -32.7 % | -20.7 % |
| IHP | slow_enable_first | y_n[1] rise | -24.0 % | -18.3 % | -18.3 % | -12.8 % |
| sky130 | slow_first | y_n[3] fall | -20.5 % | -20.5 % | -52.0 % | -17.9 % |
| sky130 | slow_carry_first | s[1] rise | +9.3 % | +9.3 % | +4.2 % | +10.4 % |
| ASAP7 | enable_on | y_n[1] fall | +17.8 % | +11.5 % | +11.5 % | +20.6 % |
| ASAP7 | slow_first | y_n[3] fall | -9.7 % | -9.7 % | -37.8 % | -9.8 % |
| ASAP7 | slow_enable_first | y_n[1] rise | -11.3 % | -11.3 % | -19.2 % | -2.8 % |
| ASAP7 | slow_carry_first | s[1] rise | +11.9 % | +11.9 % | +3.6 % | +9.8 % |

Over these 9 edges the mean absolute error was 15.0 % at k_sr 0, 14.3 % at k_sr 0.5 and 20.3 % at k_sr 1, and 13.4 % for OpenSTA, which propagates the latest arrival with the worst slew of any input. k_sr 0.5 came closest of the three, by 0.7 points over k_sr 0. A larger k_sr picks a candidate with a longer slew and its own, earlier arrival, so it moved the slow_first edges earlier, away from ngspice, where both inputs of a two-input gate switch together and ngspice is slower than either candidate.

Two findings came out of the first runs (doc/design_review.rst). On the active load of the plan, whose inverter drives a fanout of four, GALE read the IHP adder's critical path 10.4 % fast (finding B18): the receivers of a synthesised netlist drive a load ratio of one or two and send more Miller charge back. With the second active load (active_fo1) and each net between the two by its receivers' own load ratio, the IHP critical paths moved from 10.44 % worst and 8.27 % mean (adder) and 7.71 % and 5.09 % (decoder), in `gale propagation` at commit a3db78c on the IHP build of commit d3a8bb5, to the figures above. On ASAP7, the active load scaled its inverter's fins but not the resistors and capacitors of its extracted nets, and GALE read the adder's critical paths up to 16.1 % fast (finding B19), in `gale --kit asap7 propagation` on a scratch build of the working tree between commits c227936 and af1db96, with active_fo1 and without the scaled nets. With the nets scaled as copies would have them, the worst came to 2.09 %.

The report counts what the models could not give directly. On IHP, 14 lookups of the decoder and 36 of the adder, over every event at the three k_sr, held a slew or load ratio at the edge of the fitted range. Most switching receivers drive less than a load ratio of one (the inv_4 on each output drives nothing), so they stand at active_fo1, the nearer end: 90 and 240 such lookups on IHP. A receiver whose output holds stands at the fanout of four.

make unseen plays back 12 points of each active_fo1 group (seed 2006, tests/cases/unseen_points*.csv, whose capacitor and active points are those of seed 2005 as before). None failed on the three kits. The worst active_fo1 entries came to 0.41 of the bound on IHP (576 entries, nor2_1 A rise_transition) and on sky130 (576, nor2_1 B fall_transition), and to 0.40 on ASAP7 (528, NOR2xp33 B fall_transition).

With the second active load and make propagation, make check took 2,980 s on two cores (49.7 minutes) in this CI run, within the specification's 60 minutes and past the plan's 45. The `gale run` of each kit took 729 s (IHP), 684 s (sky130) and 708 s (ASAP7), with 211, 173 and 369 core-seconds of active_fo1 sweeps. Short unit-test runs shared the machine on other cores for under a minute.

## The whole library: reader, arcs and confirmation

Run `make kit-logic`, `make confirm` and `make report` on the 58 combinational cells of sg13g2_stdcell (the word whole, kits/ihp-sg13g2.toml whole_library), from the work tree that became commit 38f0a43, with the Liberty reports of an earlier build for the merges. Each writes its report under the build folder (reports/logic_vs_kit_ihp-sg13g2.md, confirm_ihp-sg13g2_typ.md and arcs_vs_kit_ihp-sg13g2.md).

- Reader. All 58 cells read. sg13g2_mux4_1 has 6 inputs, the reader's new limit, and 64 vectors. Every function and three_state string equals the kit's typ Liberty on every input vector (0 differences). nand2b_1 and nand3b_1 are written with A_N as a positive term (A_N+!B), where the kit writes !(!A_N*B), and nor2b_1 as !A*B_N. einvn_2, _4 and _8 give !A with three_state TE_B.
- Confirmation. All 261 sensitising vectors of the 58 cells pass their short transient at a load ratio of 4 (mux4_1 64, a221oi_1 21, a22oi_1 12, the three-state cells 5 each, the rest 1 to 6).
- Arcs. GALE writes 249 timing groups, the kit 207. Senses and timing types agree on every group that both write. All 140 differences are GALE groups that carry a when string where the kit's group for them has none: every pin of the 27 NAND, NOR, AND and OR cells, A of the six three-state cells, the data pins of mux2_1, mux2_2 and mux4_1, and pins of a21oi_1, a21oi_2, a22oi_1, a221oi_1 and o21ai_1 whose vectors the kit covers with one group. a21o_1, a21o_2, xor2_1, xnor2_1 and the inverters, buffers and delay gates differ in nothing.
- Kit oddities (38): a default group beside conditional groups in 26 arcs; the disable group of ebufn_2, _4 and _8 and einvn_2, _4 and _8 carries transition tables equal to its delays; and the einvn cells type TE_B's groups three_state_disable_rise and three_state_enable_rise with cell_rise and rise_transition alone, so the kit has no table for the edges from high to Z and from Z to low. The arc diff compares those groups under three_state_disable and three_state_enable and lists each.

Time on two cores (taskset -c 0,1, GALE_JOBS=2, an empty build folder each, alone on the machine):

| command | the 12 first-release cells | the 58 cells |
|---|---|---|
| `gale compare-logic` (make kit-logic, IHP) | 2 s, 2 CPU s | 2 s, 2 CPU s |
| `gale confirm` (make confirm, IHP) | 7 s, 13 CPU s | 56 s, 82 CPU s |
| `gale compare-arcs` (make report, IHP) | 2 s, 2 CPU s | 2 s, 2 CPU s |

So the 58 cells add 49 s on two cores, within the plan's row of one to two minutes. The confirmation of mux4_1's 64 vectors is one job, the longest.

The whole of CI on two cores: `env HOME= CI=true taskset -c 0,1 bash .ci/run` on a clean clone of commit 0dd44de passed (rc 0), and make check took 5,910 s, 98.5 minutes. It was not alone: a six-core CI run of the same commit, the trial runs below and a one-core study shared the machine's other six cores. In it `gale confirm` took 46 s (71 CPU s) on IHP's 58 cells, compare-logic 3 s and compare-arcs 2 s. The run misses the plan's 45 minutes and the specification's 60, as the one alone at commit 05033ee did (7,185 s), and the miss stood in signoff/pending as ci:two-core-time until the run of b975e70 (CI sample and budget).

## Twenty-six more cells on the capacitor load (a trial)

Before the release of the whole library, we ran 26 of the 46 cells that no configuration builds yet through steps 3 to 5 on the capacitor load, in two batches. The first holds one or two of each new form of the plan: multi-stage cells (and2_1, or2_1, a21o_1), an inverted input (nand2b_1), large drives (inv_16, buf_16), a delay gate (dlygate4sd3_1), a complex gate (a22oi_1), a four-input NOR, XOR, and two three-state cells (ebufn_8, einvn_2). The second holds three- and four-input gates, inverted inputs of NAND3 and NOR2, a21oi_1, mux2_2, dlygate4sd1_1, buf_8 and einvn_8. Run, in a clone of commit d3c6a49 whose kit description names sg13g2_dlygate4sd1_1 A as the lightest pin (1.164 fF, against sg13g2_buf_1 A's 1.922 fF): `GALE_BUILD=/tmp/trial GALE_JOBS=2 taskset -c 5,6 gale run --active "" CELL...` (the second batch on cores 0 and 1), then each batch merged into one library and judged with `signoff run` on a configuration of that clone that includes signoff/gale.limits.toml and lists the batch. CI runs shared the machine. This is neither the release nor a configuration of the project, so the 26 stay in signoff/pending.

| cell | vectors | grids | bytes | fit worst in-sample | signoff arcs items passed | worst item |
|---|---|---|---|---|---|---|
| a21o_1 | 5 | 12, largest 6x9 | 12,960 | 4.72 % / 0.93 ps (B1 fall_transition) | 40 of 40 | -1.42 % (slew B1-X when !A1&A2, rise) |
| a22oi_1 | 12 | 16, largest 12x13 | 48,331 | 1.99 % / 1.01 ps (B1 fall_transition) | 96 of 96 | +1.39 % (slew A1-Y when A2&!B1&!B2, rise, between) |
| and2_1 | 2 | 8, largest 9x5 | 6,226 | 4.22 % / 0.92 ps (A rise_transition) | 16 of 16 | -0.96 % (delay B-X when A, rise, between) |
| buf_16 | 1 | 4, largest 10x7 | 4,766 | 6.41 % / 0.93 ps (A fall_transition) | 8 of 8 | -2.46 % (slew A-X, rise, between) |
| dlygate4sd3_1 | 1 | 4, largest 5x6 | 3,317 | 1.58 % / 5.50 ps (A cell_fall) | 8 of 8 | -1.04 % (slew A-X, fall, between) |
| inv_16 | 1 | 4, largest 15x14 | 8,919 | 1.95 % / 1.44 ps (A cell_fall) | 8 of 8 | -1.16 % (slew A-Y, rise, between) |
| nand2b_1 | 2 | 8, largest 14x12 | 9,326 | 1.77 % / 1.11 ps (B fall_transition) | 16 of 16 | +1.43 % (slew B-Y when !A_N, fall) |
| nor4_1 | 4 | 16, largest 13x13 | 19,127 | 1.95 % / 1.88 ps (B rise_transition) | 32 of 32 | -1.57 % (slew C-Y when !A&!B&!D, fall, between) |
| or2_1 | 2 | 8, largest 7x6 | 6,532 | 4.44 % / 0.94 ps (B fall_transition) | 16 of 16 | -1.23 % (slew A-X when !B, fall, between) |
| xor2_1 | 4 | 8, largest 10x13 | 15,868 | 1.99 % / 1.10 ps (B rise_transition) | 32 of 32 | +1.74 % (slew B-X when A, fall, between) |
| ebufn_8 | 5 | 8, largest 15x15 | 15,062 | 4.58 % / 1.28 ps (TE_B cell_fall) | 0 of 16 | -46.06 % (slew TE_B-Z, rise, between) |
| einvn_2 | 5 | 8, largest 14x13 | 17,348 | 3.16 % / 0.99 ps (TE_B cell_fall) | 6 of 16 | -45.34 % (slew TE_B-Z, fall, between) |
| a21oi_1 | 5 | 12, largest 13x14 | 26,626 | 1.98 % / 1.07 ps (A1 rise_transition) | 40 of 40 | +1.45 % (slew A2-Y when A1&!B1, rise, between) |
| and3_1 | 3 | 12, largest 6x7 | 8,666 | 3.65 % / 0.85 ps (A rise_transition) | 24 of 24 | -1.47 % (slew B-X when A&C, fall) |
| and4_1 | 4 | 16, largest 6x8 | 11,281 | 3.14 % / 0.99 ps (A rise_transition) | 32 of 32 | +3.28 % (slew C-X when A&B&D, fall, between) |
| buf_8 | 1 | 4, largest 7x10 | 4,532 | 6.71 % / 0.99 ps (A fall_transition) | 8 of 8 | -1.72 % (slew A-X, rise) |
| dlygate4sd1_1 | 1 | 4, largest 7x4 | 3,325 | 0.93 % / 2.83 ps (A cell_fall) | 8 of 8 | -1.10 % (delay A-X, fall, between) |
| mux2_2 | 6 | 12, largest 8x8 | 15,759 | 3.36 % / 0.99 ps (A1 rise_transition) | 48 of 48 | -1.68 % (slew A1-X when !A0&S, rise, between) |
| nand3_1 | 3 | 12, largest 14x12 | 16,234 | 1.95 % / 1.00 ps (B fall_transition) | 24 of 24 | -1.18 % (delay A-Y when B&C, rise, between) |
| nand3b_1 | 3 | 12, largest 11x14 | 13,123 | 1.88 % / 1.98 ps (C cell_fall) | 24 of 24 | -1.61 % (slew B-Y when !A_N&C, rise, between) |
| nand4_1 | 4 | 16, largest 14x12 | 18,584 | 2.00 % / 1.13 ps (C fall_transition) | 32 of 32 | -1.11 % (delay D-Y when A&B&C, fall, between) |
| nor2b_1 | 2 | 8, largest 13x14 | 9,803 | 1.84 % / 2.54 ps (A cell_fall) | 16 of 16 | -1.90 % (delay B_N-Y when !A, rise, between) |
| nor3_1 | 3 | 12, largest 13x13 | 15,157 | 1.99 % / 1.49 ps (C rise_transition) | 24 of 24 | -1.59 % (delay B-Y when !A&!C, rise, between) |
| or3_1 | 3 | 12, largest 9x5 | 8,983 | 5.16 % / 0.98 ps (B rise_transition) | 24 of 24 | -2.16 % (slew C-X when !A&!B, rise) |
| or4_1 | 4 | 16, largest 7x7 | 11,231 | 5.00 % / 0.96 ps (C rise_transition) | 32 of 32 | +1.82 % (slew B-X when !A&!C&!D, rise, between) |
| einvn_8 | 5 | | | | | failed its checks job: the disable transition's step error came to 9.594 % for TE_B vectors 0 and 1 (fall_transition) at 0.02 ns, past the 0.5 % share |

- Every table of the 25 cells that ended met its interpolation share within 50 KB with grids of its own, and every fit met its in-sample target (2 % or 1 ps, whichever is larger). signoff's logic, liberty and reference checks passed on both batches.
- The 23 cells without a three-state output passed all 576 of their signoff arcs items, the worst at 3.28 % (and4_1). The second batch ended in SIGNOFF PASS.
- einvn_8 stopped at its step-error check, which compares each disable measure with a step five times finer: its disable transition at 0.02 ns moved by 9.6 %. No value stands in for it, and the release will meet the same stop until the disable bench's step serves the largest drive.
- Every failing item of ebufn_8 and einvn_2 is a table of Z, and the library's value is the lower one in each, as for ebufn_2, whose 'tool:' rows give the cause: signoff simulates the index value as the external capacitor, while the library indexes Z's tables by the external capacitor plus Z's own capacitance (plan finding R7). Their own figures at signoff's loads are not measured yet, so these two would come in with 'tool:' rows and a path of their own (finding G4).
- dlygate4sd3_1 takes 0.33 ns at the fastest slew and lightest load and 1.65 ns at 1.2 ns and h = 100. Every crossing fell inside the sweep's stop bound, which is 10 times the window, so 10 ns after the ramp at the first point of each slew, and 10 times the previous point's delay or slew after that (STOP_BOUND in gale/bench.py). The first window of 1 ns therefore needs no value from the confirmation transient, and a crossing past the bound stays an error.
- The first batch took 1,166 s on two shared cores (1,477 core-seconds of capacitor sweeps, 269 of checks, 151 of pins, 188 of fits and 177 of Liberty), the longest chain a22oi_1 (capacitor 312 s, fit 86 s, Liberty 74 s). The second took 1,313 s (1,878 core-seconds of capacitor sweeps, 266 of checks, 192 of pins, 127 of fits and 126 of Liberty).
- The lighter named pin lowers the start of every load axis and index_2 from 1.922 to 1.164 fF, which costs the CI sample's cells bytes. Run again in the same clone on the capacitor load, o21ai_1 came to 26,050 bytes (25,522 with buf_1 A named) and a221oi_1 to 52,448 with its merged timing groups (49,087), past the 50 KB of a cell file. So naming sg13g2_dlygate4sd1_1 A, which the release of the whole library needs, would leave a221oi_1 out of the IHP library again until the writer saves about 2.5 KB more.

## sky130 counterparts: reader, arcs and confirmation

Run `gale --kit sky130hd compare-logic`, `confirm` and `compare-arcs` (part of make kit-logic, make confirm and make report) at commit d5e29d5, with the kit description kits/sky130hd.toml, corner tt (1.8 V, 25 C).

- Reader. The 12 sky130_fd_sc_hd counterparts read as X lines of the kit's nfet_01v8 and pfet_01v8_hvt under the kit's scale of 1e-6, with VPB and VNB as the bulk pins. Their functions and three_state strings equal those of sky130_fd_sc_hd__tt_025C_1v80 on every vector of every cell (0 differences).
- Sizes. inv_1 is 0.65 + 1.0 = 1.65 um and inv_8 13.2 um, eight times as much, because the eight devices on Y with one gate net add up (finding E1). ebufn_2's output stage is two fingers of each, 1.3 + 2.0 um.
- Confirmation. c_in on sky130_fd_sc_hd__inv_1 came to 0.0012377 pF/um by charge over swing and 0.0012457 pF/um by a step through 10 kOhm (0.65 % apart). All 50 sensitising vectors pass: each output came within 10 % of its rail after both edges at a load ratio of 4, and the two ebufn_2 disable vectors released the hold current.
- Arcs. GALE's 48 timing groups against the kit's 28: senses and timing types agree on every group that both write. The kit writes no when string on any group, so the 41 GALE groups that carry one are listed as differences, and the kit writes mux2_1 S and xnor2_1 A and B as a positive and a negative group without a when (kit oddities, with its ebufn_2 disable group that carries transition tables).

IHP came out unchanged. With the kit layer, `make lib`, `make unseen` and `make disable-scan` on a copy of a build of commit a4fe571 ran every deck from the cache, so every IHP deck rendered byte for byte as before, and the Liberty files, the logic files, unseen_typ.csv and disable_scan_typ.csv came out identical.

## Reader against the kit

Run `gale compare-logic` (make kit-logic) at commit 33fbea3. All 12 first-release cells give the functions of the cell table, and a truth-table comparison with the function and three_state strings of the kit's typ Liberty found no difference. xnor2_1 is written (A*B)+(!A*!B) where the kit writes !(A^B), and mux2_1 orders its terms differently. Both are equal to the kit's strings on every vector.

## Confirmation transients

Run `gale confirm` (make confirm) at commit 33fbea3. All 48 sensitising vectors of the 12 cells pass. Each output came within 10 % of the expected rail after both input edges, and both ebufn_2 disable vectors brought the hold current from 110.8 and 64.5 uA to below 16 nA.

## Arcs against the kit

Run `gale compare-arcs` (make report) at commit 33fbea3, written to build/reports/arcs_vs_kit.md.

- Senses and timing types agree on every group that both libraries have.
- GALE writes one group per sensitising vector with its when string. The kit writes a single-vector arc without a when (17 groups in o21ai_1, a221oi_1, mux2_1, ebufn_2, nand2_1 and nor2_1). It also covers the other vectors of o21ai_1 B1 and a221oi_1 C1 with one default group.
- Kit oddities: a default group beside conditional groups in 9 arcs (o21ai_1 B1, a221oi_1 A1 to C1, mux2_1 S, xnor2_1 A and B), and an ebufn_2 disable group whose transition tables equal its delays.

Design review findings
======================

The review of the plan before design work gave findings R1 to R10, and a second reading of the plan and the specification gave three more cases (S1 to S3). Building the flow found more (B1 to B22). A review of the plan as changed after the first build gave D1 to D5, a review of the plan for the second release gave E1 to E5, a review of the plan for the third release gave G1 to G5, and a fifth round gave H1 to H4, of which H2 and H4 have rows so far. The plan's reading of the talk's slide 14, whose formula the text copy lost, has a row of its own (T1). Each row gives the failing case, the fix that the design carries, and the test or run that covers it. Where nothing covers a finding yet, the row says so and names the step that will.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - blocker
     - A grid rule of 1 % or 0.4 ps needed 11 slew points for sg13g2_inv_1 and left every cell out. a221oi_1 came to 56 KB at 7 by 7.
     - Interpolation share of 1.5 % or 0.6 ps at grid-cell centres and edge midpoints, one point inserted at a time in the worst interval, compact rows, 50 KB per cell file.
     - tests/test_liberty.py covers the grid insertion and tolerance cases, a grid for each template, and an a221oi_1-shaped cell at the grids that would meet its allowances (55 KB). a221oi_1 stays out of the library (finding B10).
   * - R2
     - major
     - Interpolation, in-sample fit and step error added up to about 5 %, leaving nothing for the difference between our bench and the sign-off run.
     - Fixed shares: fit 2.5 % or 1 ps at unseen points, interpolation 1.5 % or 0.6 ps, bench step 0.5 %, margin 0.5 %.
     - gale/liberty.py holds the interpolation share. make unseen reports every cell against the design target beside the bound. Every gale run measures the step error of each cell on the fastest slew over every capacitor load against a step rule five times finer, and stops a cell past 0.5 % (Bench.step_check, finding B9, rule tested in tests/test_bench.py).
   * - R3
     - major
     - A 20 kOhm pull timed its own RC on the ebufn_2 disable edge (213 ps against 28 ps in the kit).
     - Z held by a voltage source 10 % from the driven rail, delay to 10 % of the enabled current, flat tables, one entry compared with a second simulation.
     - decks/disable.sp measures the disable delay against the hold source. Bench.three_state_checks compares both disable entries at 0.1 ns with decks/disable_pull.sp, a 2 kOhm resistor to the hold level less an RC share of 2.3 RC, and stops the cell past 25 % (tests/test_bench.py checks that a factor of 2 fails).
   * - R4
     - blocker
     - Three-state vectors were given two output edges and disable groups the negative sense.
     - Senses from the three_state condition, one enable and one disable edge per data value.
     - tests/test_arcs.py checks the ebufn_2 enable and disable groups, their senses and edges. make confirm drives each group's edge in ngspice from the opposite rail or against the hold source.
   * - R5
     - major
     - The double c_in fault crashed the build or dropped cells instead of failing the unseen-point check.
     - c_in in pF/um, the writer builds its grid in h, the model raises a named out-of-range error that counts as a failed point.
     - tests/test_unseen.py counts an out-of-range point as failed with its value. tests/faults/load_ratio_double_cin.patch is a [[fault]] whose command is make unseen.
   * - R6
     - major
     - A complementarity check on a component's own gate inputs rejected mux2_1 (net6 with S = Sb = 1).
     - Checks made over the cell's input vectors after substituting the driving components.
     - tests/test_logic.py runs the reader on sg13g2_mux2_1 and on ebufn_2 (three_state TE_B).
   * - R7
     - major
     - OpenSTA adds Z's own capacitance to the load, so tables indexed by the external load read about 20 % slow.
     - Tables of a pin with capacitance are indexed by external plus pin capacitance, and a path through ebufn_2 is timed.
     - The writer gives every Z table its own index_2 (tests/test_liberty.py). make paths times ebufn_2 alone (tests/cases/ebufn.v: A to Z and TE_B to Z, both output edges) and two ebufn_2 on one bus (tests/cases/ebufn_bus.v). signoff re-simulates the index value as the external capacitor, so seven of its arcs items on Z's tables miss by Z's own share. Evaluated at signoff's external load, the model agrees with its ngspice value within 1.7 % on each, and they stand in signoff/pending as 'tool:' rows.
   * - R8
     - major
     - 3,600 fits with numerical Jacobians and 8 starts would take hours.
     - Analytic Jacobian, a dictionary start and warm starts, max_nfev as a count, fits cached by the hash of their rows and of gale/fit.py and gale/regions.py. The search runs Levenberg-Marquardt on raw parameters that keep the bounds by construction.
     - tests/test_fit.py compares every Jacobian with finite differences and checks that the cache key follows the rows. The fits of all 12 cells took 419 core-seconds on eight busy cores (doc/results.md), above the plan's 5 core-minutes and within the 10 of issue 13. The run summary gives each fit's time.
   * - R9
     - major
     - The transient budget was 40 % low (0.1 s against 0.13 to 0.16 s).
     - Budget restated, CI given as a sum of rows, a fixed sample of cells if CI on 2 cores passes 45 minutes.
     - The sweep decks without ``reset`` (finding B8) take 0.088 s a point on a221oi_1's capacitor load, 3.6 times less than before, and CI builds every first-release cell on the capacitor load (finding E3). doc/results.md gives make bench and the two-core CI time.
   * - R10
     - minor
     - The cache key missed model files reached through nested .lib and OSDI loads.
     - The key holds the ngspice version and the hashes of the cell netlist, .spiceinit and every file under the kit's models and osdi folders.
     - tests/test_bench.py changes a model file and an OSDI file in a copy of the folder layout and checks that the key changes, and that a file elsewhere leaves it.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - case
     - result
     - covered by
   * - S1
     - With a_i >= 0 the model gives only positive delays, and the rule that prunes delays of 0 or less would leave any arc with a negative delay at slow slew and light load out for good.
     - The case held for the plan. The simulation does not show it at typ (nor2_1 A rising at 1.2 ns and h = 1 gives 204.9 ps, a221oi_1 C1 at least 176.2 ps). Delays are still fitted as delay plus 1.0 times the input slew. That sum stays positive because the ramp starts 0.83 slew before its 50 % point, and the rule that pruned delays of 0 or less is dropped.
     - tests/test_fit.py fits a surface that is negative at slow slew and light load and reads the negative value back.
   * - S2
     - An error in ebufn_2's Z capacitance cancels in every planned check, because the writer and OpenSTA add the same value.
     - Bench.three_state_checks measures Z's delay-equivalent capacitance with the driver off in each state that floats Z (decks/zcap_equivalent.sp), finds it again through nand2_1 within 25 %, and the Liberty carries the mean over the states (finding B21). It measures charge over swing beside it (decks/zcap.sp) and by the time constant of charging through 10 kOhm (decks/zcap_rc.sp), and stops the cell if those two differ by more than 25 % (5.11 and 4.87 fF). make paths times two ebufn_2 on one bus (tests/cases/ebufn_bus.v), one enabled and one disabled, at both levels of the disabled one's A, so its Z capacitance loads a real path in OpenSTA and in ngspice.
     - tests/test_bench.py checks that the 25 % rule fails a factor of 2, and that Z's delay-equivalent values order by state and edge as the output stack makes them (test_z_delay_equivalent_follows_the_off_stack_that_z_reaches). Every gale run of ebufn_2 makes both comparisons. make paths times the bus at every side vector (ebufn_bus) and read by one inv_1 (light_bus_fast, light_bus), but not while ebufn_2 is left out of the library (finding B22).
   * - S3
     - A large inverter driving one inv_1 input (inv_8, h = 0.125) lies below every table, where OpenSTA extrapolates and nothing is checked.
     - Training, the fit, the unseen points and index_2 reach the lightest load that a cell can drive (finding D4). make paths times inv_8 and inv_4 each driving one inv_1 input from a 1.2 ns input. On the library built before, those four paths read 13 to 18 % slow in OpenSTA against ngspice.
     - The light_load design of make paths (tests/cases/light_load.v), tests/test_cli.py (test_family_shares_its_lightest_axis), tests/test_regions.py (test_light_tiles_reach_the_lightest_load) and tests/test_fit.py (test_light_loads_below_one_are_fitted_and_bounded).

Changes to the plan found while building
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - id
     - case
     - change
   * - B1
     - On the talk's 16 slews, output slew at light load rose from 38 to 52 ps between 0.02 and 0.1 ns with no point between. signoff measured 56.4 ps where our sg13g2_o21ai_1 table gave 52.1 ps (B1 rising, A1&!A2, 38 ps slew, 7.2 fF).
     - Three training slews are added at 0.03, 0.045 and 0.065 ns (19 in all). A probe sweep off the grid then gave a worst error of 0.69 of the 5 % or 2 ps bound for inv_1 and 0.59 for o21ai_1.
   * - B2
     - Two terms on a 6 by 6 lattice missed the in-sample target by up to 4.5 times on output slew at light load and fast input. Every nonnegative sum of up to 1700 monomials still missed it by 1.8 times in the corner region.
     - The lattice ladder gains rungs of 6 slew tiles by 12 and by 24 load-ratio tiles. A region that misses the in-sample target is named in the report rather than pruned, because the miss stays within the specification's bounds and a hole would leave the arc out.
   * - B3
     - A fixed 10 ps step cap was off by up to 6 % on 16 ps output edges against a 2 ps cap (inv_1, 0.02 ns, h = 1), twelve times the 0.5 % share.
     - The cap is the previous point's output slew over 20, within 0.2 to 10 ps. It was then off by at most 0.23 % against a cap five times finer on inv_1 and o21ai_1.
   * - B4
     - With both edges in one transient, xnor2_1's net4 floats between two off transistors and keeps the charge of the first edge. B falling with A = 1 then took 85.3 ps where signoff, starting from the operating point, measured 89.4 ps.
     - Each edge runs as its own transient from its own operating point. The same point then gave 89.41 ps.
   * - B5
     - Under the active load, output slew bends where the load inverters switch inside the output edge (inv_1 near h = 15). The bend is not log-convex in h, which no sum of monomials follows, and inv_1 missed the unseen bound by 1.15 times.
     - The active load is swept on 25 load ratios (10^(k/12)), and its ladder ends at 24 load-ratio tiles. inv_1's worst unseen point then came to 0.37 of the bound.
   * - B6
     - With each input's capacitance taken as charge over swing (a fanout-of-four load on the cell's output), 22 of the 32 decoder paths read 10 to 27 % slow in OpenSTA against ngspice. Charge over swing counts the Miller charge that a pin draws when its own output switches, most of it after the driving gate's 50 % point.
     - IHP's Liberty carries each pin's stage-equivalent capacitance, found through a driver sized to the pin (findings B20 and B21), 0.73 to 0.88 of charge over swing; sky130's and ASAP7's carry the delay-equivalent one.
   * - B7
     - In the ebufn_2 disable bench, the hold current rebounds above 10 % of its enabled value as the TE_B ramp ends, so the disable delay jumps with slew (1 to Z: 83.8 ps at 0.1 ns and 46.0 ps at 0.18 ns). The fit misses by 39 % in-sample and the unseen points by up to 4.65 times the bound.
     - The hold source sits 5 % of the swing from the opposite rail, as another driver of the bus would hold Z, so the driver works in saturation, and the delay still ends when the hold current falls to 10 % of its enabled value for good. A probe over the 19 training slews compared holds at 0, 5 and 10 % from the opposite rail and 5, 10 and 20 % from the driven rail, with current shares from 3 to 50 %. Held from the driven rail the driver works in its linear region, and the 1 to Z delay turned twice along slew at current shares of 10 and 20 % (but once at 20 % held 20 % from the rail) and fell with slew, below zero, at 30 and 50 %. Held from the opposite rail at 10 %, 0 to Z rises smoothly from 39.4 to 169.3 ps and 1 to Z from 25.2 to 60.5 ps, against the kit's 27.6 to 59.0 ps. Below 0.1 ns the 1 to Z delay dips by 3 ps (27.5 to 24.3 ps), where the charge of the node between the two pull-up transistors drains into Z after the ramp. The second measure of one entry is a 200 Ohm resistor to the hold level, less an RC share of 2.3 ps, small enough to keep the driver in saturation: 65.70 against 67.46 ps (0 to Z) and 22.33 against 24.31 ps (1 to Z) at 0.1 ns. A 2 kOhm resistor let the driver pull Z near its own rail and gave 9.66 ps for 1 to Z.
   * - B8
     - Every point ran two transients, each after ``alterparam`` and ``reset``, and each ended six times the previous point's larger of delay and slew after the ramp. ``reset`` parses the netlist and the model library again, about 40 ms, against about 14 ms for an inv_1 transient, and the quiet tail after the last crossing ran at the capped step. sg13g2_a221oi_1's active sweep had not finished after 98 minutes.
     - Levels, slew and load change with ``alter`` (the input sources' PWL vectors, the load capacitor, the load inverter's device multipliers) and the sweep decks never call ``reset``. Each transient stops at the output's last slew threshold through ngspice's autostop on two netlist measures, and its stop time, ten times the previous point's larger of delay and slew after the ramp, is only a bound. A crossing past it fails the cell and names the point before. The decks agreed with the old ones within 0.003 % (inv_1, capacitor, 247 points), 0.03 % (inv_1, active, 475 points) and 0.0005 % (a221oi_1 vector 0, 26 points). Covered by tests/test_bench.py (test_missed_crossing_fails_the_sweep, test_active_load_alter_equals_netlist_multiplier) and make bench.
   * - B9
     - With the cap of 10 ps, slow input ramps ran at the cap for their whole length. The single step-check point (0.02 ns, h = 1) never saw the cap bind, and the largest step error of the new cap lay at 0.02 ns and h of 10 to 30 (0.24 % on a221oi_1).
     - The step cap is the previous point's output slew over 20, within 0.2 to 50 ps. Against a rule five times finer (over 100, within 0.2 to 10 ps) it was off by at most 0.27 to 0.30 % on inv_1, xnor2_1 and a221oi_1 at four slews by 13 loads, and took 1.3 to 1.7 times less time. Every cell's step check now runs the fastest slew over all 13 capacitor loads for the first vector of each arc. The disable bench, whose step only its input ramp sets, has a cap of its own (finding B14). Covered by Bench.step_check on every gale run (tests/test_bench.py checks the rule) and by make bench over the whole grid of a221oi_1 vector 0.
   * - B10
     - sg13g2_a221oi_1 has 21 sensitising vectors and so 84 tables. With every table written at one grid, they need 14 by 13 points to interpolate within 1.5 % or 0.6 ps, and grids of their own would still need about 5,800 values. The 50 KB cell file holds 7 by 8 (47,081 bytes), where the worst table misses by 3.12 times. A spline through the training data needs as many points as the model, so the curvature is the cell's own.
     - The Liberty writer now gives every cell a template for each related pin and kind of table (delay, slew), each grown from its own tables, and tries the plan's remedies in order. For a221oi_1 the worst table misses 1.99 times at 49,846 bytes with grids of their own, 1.31 times at 49,433 bytes with each table's own allowance, and 1.15 times at 49,738 bytes with its one pair of C1 vectors that agree within the fit share merged. It would meet at 93,995, 57,670 and 54,775 bytes. So it stays out of the library, with these figures in signoff/pending (doc/results.md, Liberty grids and remedies). Every other cell meets with grids of their own, in 3,909 to 26,404 bytes.
   * - B11
     - With the light loads, the first point of the first slew runs at the inverter family's lightest load (h = 0.046), where the output edge takes 6 ps. Its step cap came from the 33 ps input ramp, and the step check stopped all four inverters at 1.25 to 1.90 % against a rule five times finer.
     - A point whose output edge asks for a cap under half the one it ran with runs once more with the cap it asks for. The same check then gave 0.27 %, at the heavy loads as before.
   * - B12
     - The plan gives disable groups delays only. OpenSTA warns of a disable group without rise_transition and fall_transition (Warning 1210), and signoff's liberty check fails on any warning.
     - Disable groups carry the driver's turn-off time as their transitions: the time for the hold current to fall from 80 to 20 % of its enabled value. The kit's disable groups carry transition tables too.
   * - B13
     - A second draw of the unseen points (seed 20261221) found the ebufn_2 1 to Z disable delay 1.62 times past the bound at 0.0382 ns on the active load. The delay rises from 25.1 ps at 0.02 ns to 29.8 ps at 0.036 ns and falls to 23.8 ps by 0.09 ns, and its peak lies between the training slews 0.03 and 0.045 ns. On the model of commit 1a858eb a dense scan found 1.68 times the bound at 0.0375 ns.
     - The disable bench trains every 5 ps of slew from 0.02 to 0.1 ns and at 0.14 ns, beside the sweep's 19 slews, and the fit's ladder ends with a rung (22x4) whose slew tiles end at each of those slews. Only the disable bench trains there, so no other quantity can take the rung, and the Liberty of the other ten cells came out byte for byte as before. ``make disable-scan`` runs ngspice at the quarter points and the middle of every training interval from 0.02 to 0.2 ns (55 slews) and judges the model on both load kinds and the written tables against the unseen bound. It came to 0.51 (model) and 0.52 (Liberty) of the bound (doc/results.md, Disable delay below 0.2 ns). Covered by make disable-scan in make check and make release, tests/test_unseen.py (the scan tests) and tests/test_fit.py (test_a_delay_that_turns_over_in_slew_takes_the_split_rung_on_the_disable_slews).
   * - B14
     - The disable bench ran at the 10 ps cap with no step check. Against a 0.2 ps cap it was off by up to 1.8 % in delay and 8.5 % in turn-off time over the 19 training slews of ebufn_2, past the 0.5 % step share.
     - The disable bench runs at a 1 ps cap, off by at most 0.28 % there. Every gale run compares it at 0.02, 0.065 and 0.26 ns with a cap five times finer and stops the cell past the share. Covered by Bench.disable_step_check on every gale run and tests/test_bench.py (test_disable_step_check_fails_the_old_10_ps_cap).
   * - B15
     - The a221oi_1 C1 output slews missed the in-sample target by 1.6 times at 0.1 ns input slew on the finest rung of the capacitor load (6x12), at 0.65 of the 5 % or 2 ps bound. The first slew tile runs from 0.02 to 0.42 ns, and output slew bends below 0.1 ns. With the fit this far from its share, an allowance of each table's own would be half the fixed share.
     - The ladder gains a rung 10x12, which splits the slew axis at every training slew below 0.1 ns as well as the load-ratio axis at every second training point. The worst a221oi_1 surface then came to 0.40 of the bound in-sample, and the worst unseen point of every cell came out lower or equal (inv_1 0.53 to 0.33, o21ai_1 0.54 to 0.47, nor2_1 0.51 to 0.42). Covered by tests/test_fit.py (test_a_slew_that_bends_below_0_1_ns_misses_on_6x12_and_meets_on_10x12) and make unseen.
   * - B16
     - On sky130, a slow input (0.92 ns) into an inverter at its lightest load let the output pass both slew thresholds before the input reached its own 50 % point, a negative delay. ngspice's autostop, which waits only for the output's thresholds, ended the transient first, and the delay measure failed for all four inverters.
     - The sweep, enable and playback decks carry a reference ramp in step with the switching input, and a measure on it holds the stop until three quarters of the ramp have passed. The fit's slew shift already keeps a negative delay in the function class. The sky130 inverters then came to 0.17 to 0.31 of the bound at their unseen points.
   * - B17
     - make paths gives every input of a design a delay and a slew on both edges, then holds the side inputs by case analysis. OpenSTA still merges the slew that a held input would bring into a gate's output slew. With only the switching input given a slew, the IHP decoder path from en0 fall to y_n[0] rise reads 0.1769 ns instead of 0.1847 ns, where ngspice gives 0.1913 ns. Every critical path of the decoder and of a two-bit adder then reads fast in OpenSTA and in GALE's own propagation, by up to 8.3 % on the decoder and 11.1 % on the adder.
     - make propagation gives only the switching input of a critical path its delay and slew, on its own edge, and holds the others by case analysis. From commit 104914b make paths does the same (sta/paths.tcl), and a path whose input is neither switching nor held stops with the input's name (tests/test_paths.py, test_the_script_gives_the_switching_input_alone_its_own_edge_and_slew, test_an_input_neither_switching_nor_held_stops_the_path). `make paths` on the three kits at that commit kept every path within 10 %, the IHP decoder's worst at +8.36 % and en0 fall to y_n[0] rise at 0.1822 ns against ngspice's 0.1913 ns (doc/results.md, Paths). Findings B18 and B19 name two measured causes of the fast reading in GALE's own propagation. Finding B20 gives the cause and the fix of OpenSTA's fast reading with GALE's Liberty.
   * - B18
     - GALE's propagation on the active-load models read the IHP adder's critical path from a[0] fall to co fall 10.4 % fast against ngspice (0.334 against 0.373 ns), past the 10 % bound. Stage by stage, the first net's 20-80 % slew came out 0.102 ns against 0.132 ns in ngspice at the same 50 % delay, and each later stage lost 6 to 16 ps on its slower input. The active load's inverter drives a fanout of four, and a receiver that switches faster sends more Miller charge back while the driver's edge is under way. sg13g2_nor2_1 into an inv_1 with m = 3 from a 0.1 ns input gave 0.099, 0.116 and 0.137 ns of slew with a fanout of four, two and one on the inv_1, at 0.114 ns of delay each (tests/cases/receiver_fanout.sp). The adder's receivers drive a load ratio of one or two.
     - A second active load, active_fo1, is the same inverter with a fanout of one on its output, on the same vectors as the active load. GALE's propagation takes each net between the two, linear in the log of its receivers' own load ratio and averaged by pin load. A receiver whose output holds stands at four, and a switching receiver outside 1 to 4 at the nearer end, and the report counts both. In the CI run of commit 87ee76d the IHP adder's critical paths came to 7.65 % worst and 6.47 % mean and the decoder's to 7.26 % and 4.52 %, where the active load alone gave 10.44 % and 7.71 % (`gale propagation` at commit a3db78c on the IHP build of commit d3a8bb5). tests/test_bench.py (test_active_fo1_load_equals_its_netlist_and_lengthens_the_slew) runs each active load of nor2_1 against the same load written out, within 0.3 %, and finds the slew more than 1.25 times longer at fanout one, at the same delay within 2 %. tests/test_propagate.py checks the interpolation by hand on a made-up model (test_one_gate_between_the_active_loads_against_a_hand_calculation), each end of the fanout range just inside and past it, and the weighting in both orders. make unseen plays back active_fo1 points of its own (seed 2006), and make propagation times every critical path on each kit.
   * - B19
     - On ASAP7, whose netlist is extracted, the active load scaled only the fins of its INVx1. The resistors and capacitors of the inverter's nets stayed as one INVx1 has them, about 0.32 fF of its 0.61 fF input charge, so the load at ratio h was lighter than h times the inverter, and GALE's propagation read the ASAP7 adder's critical paths 11.7 to 16.1 % fast (`gale --kit asap7 propagation` on a scratch build of the working tree between commits c227936 and af1db96, with active_fo1). INVx1 driving the active load at two inverters' worth gave 10.16 ps, against 11.09 ps with two INVx1 written out.
     - The active load alters each capacitor of its inverter to the multiplier times its value and each resistor to its value over the multiplier, as that many copies in parallel would have them (netlist.parasitics). A plain netlist has none, so IHP and sky130 are unchanged. In the CI run of commit 87ee76d the ASAP7 adder's critical paths came to 2.09 % worst and 0.89 % mean, and the decoder's to 8.63 % and 3.97 %. tests/test_asap7.py (test_active_load_scales_the_inverter_nets_as_copies_would) runs the active load against two INVx1 written out within 0.5 %. Without the scaled nets it fails at 10.16 against 11.09 ps. test_parasitics_of_an_extracted_cell_and_none_in_a_plain_one reads the elements of a test cell by their ngspice names, finds none in IHP and fails a capacitor without a value.
   * - B20
     - Adder paths read up to 14.6 % fast in OpenSTA: delay-equivalent pin capacitance left out Miller charge that stretches each edge.
     - Stage-equivalent pin capacitance on IHP. make paths times the adder, and both designs through buf_1, at every side vector.
   * - B21
     - ebufn_bus read 15.6 % slow at A2 high: Z carried charge over swing; inv_4 A's stage capacitance came through one inv_1.
     - Z carries its delay-equivalent capacitance, mean over A; drivers sized to the pin. make paths times ebufn_bus at every side vector.
   * - B22
     - Two ebufn_2 on a bus read by inv_1 took 43.4 to 55.1 ps, by the disabled driver's A and history, against OpenSTA's 48.7 ps.
     - No Z capacitance holds both. ebufn_2 is left out, and make paths times light_bus_fast and light_bus.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - failing case
     - fix
     - covered by
   * - D1
     - Without ``reset``, the enable sweep's ``.ic`` could not change between ebufn_2's two enable vectors, so the second would start from the first one's level.
     - Z starts from a DC source that ``alter`` reaches, through a resistor. The plan's 1 GOhm left Z 73 mV off the rail against the off driver's leakage, and the enable delay came out 7 % fast (136.6 ps against 147.1 ps with ``.ic``, 1 ns ramp, 10 fF). 10 MOhm gave 147.0 ps and 0.8 mV. Over 52 points the new enable sweep agreed with the ``.ic`` deck within 0.19 %.
     - tests/test_bench.py test_enable_vectors_start_at_their_own_rail runs both enable vectors in both orders in one session and requires equal results.
   * - D2
     - A pull-resistor disable measure times the resistor and the load.
     - The disable bench holds Z with a source and no resistor or load (finding B7), so its tables are flat in load. Its delay must move by less than the fit share (2.5 % or 1 ps) when the hold level is halved or doubled, at 0.02, 0.26 and 1.2 ns. It moved by 0.73 of that share at worst (1 to Z at 1.2 ns, 1.11 ps on 60.51 ps). Its slope in slew has the sign of the kit's table, but for the 3 ps dip below 0.1 ns that finding B7 explains.
     - Bench.hold_probe on every gale run of ebufn_2, tests/test_bench.py (test_fit_share_just_inside_and_past_in_both_orders).
   * - D3
     - One a221oi_1 worker was longer than CI's budget.
     - Each cell gives three pool jobs (its checks and one sweep for each load kind), the costliest first, and a fit starts when the jobs of its cells end. The run summary lists every job with its time. The fit was made about five times faster (MINPACK called directly on a model that costs one exp a term, and a region's search ends at the first start that meets the target), so the fits of all 12 cells took 419 core-seconds.
     - The job table of build/reports/run_typ.md, and the two-core CI time in doc/results.md.
   * - D4
     - One inv_1 load lies below every table.
     - The lightest load is the smallest input capacitance that the library writes, rise or fall. That is buf_1 A at 1.92 fF, lighter than inv_1 A (2.66 fF) that the plan named, so a cell's lightest load ratio is 1.92 fF over its size times c_in (0.51 for a 1.86 um cell, 0.064 for inv_8). Each kit description names that pin, and every run benches it first (finding G2). Both load axes go on below h = 1 in their own steps to the first step at or below it, a family shares its members' lightest axis, and every lattice adds tiles of its own step below h = 1. index_2 starts at the cell's lightest load.
     - The lightest load and each cell's index_2 in build/reports/run_typ.md and the committed sample doc/samples/sg13g2_inv_8.lib ([[rebuilt]]). tests/test_cli.py fails a pin lighter than the named one, in both orders.
   * - D5
     - The capacitance check cannot catch a swapped edge.
     - signoff's ``[models] differs`` key states that the library carries delay-equivalent capacitance, and the 'tool:' rows are gone. Every gale run finds inv_1 A's rise and fall capacitance again through sg13g2_nand2_1 and stops if either differs by 1 % or more, so a factor of 2 or a swapped edge (3.5 % apart on this pin) stops the run. Through seven drivers inv_1 A came out at 2.698 to 2.737 fF rise and 2.607 to 2.658 fF fall. Through a221oi_1, whose three-high pull-up gives the pin a slower edge, the fall capacitance is 1.7 % above inv_1's, past the 1 %, so a single capacitance is only as good as the drivers agree.
     - tests/test_bench.py: test_capacitance_second_driver_catches_a_factor_of_two_and_a_swapped_edge, test_second_driver_agrees, and test_second_driver_a221oi_1, an expected failure that lists the a221oi_1 miss.

Review of the second release
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - failing case
     - fix
     - covered by
   * - E1
     - The widest nMOS plus the widest pMOS gives one size for every member of the sky130 and ASAP7 inverter families, which draw each finger as a device.
     - The size adds the widths of the devices between the output and one rail that share one gate net, and takes the largest sum.
     - The reader reads both kits from their descriptions, and tests/test_logic.py (test_inv_8_is_eight_times_inv_1) finds inv_8 eight times inv_1 in IHP (one device of eight fingers) and in sky130 (eight nfet_01v8 and eight pfet_01v8_hvt on Y, 13.2 against 1.65 um), and two fingers of a test cell add up (test_sky130_lines_read_with_the_kit_scale_and_bulk_pins). The widest-device rule gives sky130 inv_8 the size of inv_1. In ASAP7, whose extracted netlist the reader flattens, tests/test_asap7.py (test_inv_8_is_eight_times_inv_1_in_fins) finds INVx1 at 3 + 3 fins and INVx8 at 48, eight times as much.
   * - E2
     - IHP's slews stay fixed in the fit's tiles, the unseen draw and the stimulus, which is 15 % slow on ASAP7's 10 to 90 % slews.
     - Every slew value comes from the kit's header and training range.
     - The kit description gives each kit's slew range (kits/KIT.toml, grid.slew_range), the training slews, tile bounds, disable and probe slews and unseen points are stretched from the first release's 0.02 to 1.2 ns onto it (identity for IHP), and every ramp lasts the slew over the share between the header's slew thresholds. tests/test_bench.py (test_slews_stretch_over_a_kit_span_and_keep_the_first, test_ramp_share_follows_the_header_thresholds) and tests/test_regions.py (test_tile_bounds_stretch_with_the_training_axis). The sky130 sample trains on 0.01 to 1.5 ns and passes signoff (doc/results.md, sky130 library). tests/test_asap7_flow.py (test_invx1_goes_through_all_five_steps) takes ASAP7 INVx1 through the reader, the arcs, the pin benches, the capacitor sweep from 5 to 320 ps on ramps of slew / 0.8, the fit and the Liberty step, and checks that the written header is the kit's (1ps, 1ff, 10 and 90 %, 0.7 V, 25 C) and that the tables are in its units. The ASAP7 library trains on 5 to 320 ps and passes signoff with a kit median of 2.68 % (doc/results.md, ASAP7 library).
   * - E3
     - CI on two cores does not fit 45 minutes with three kits, and took 54 to 68 minutes for the 12 IHP cells alone, most of it in active-load sweeps that the Liberty does not read.
     - CI builds a fixed sample, written once in the Makefile (SAMPLE_ACTIVE): every first-release cell on the capacitor load, and the active load only on the decoder's cells with one vector for each input pin and sense. ``make release`` builds every vector on both load kinds and runs the CharLib diff, which left CI.
     - The CI run at commit ffd8698 on two cores, with a release build on six other cores of the same machine, took 26.2 minutes, with 2,117 core-seconds of characterisation jobs against about 6,000 before, and wrote the release build's Liberty byte for byte. Alone on the machine at commit b138c7c it took 25.2 minutes. The release build of commit ffd8698 ran every vector on both load kinds in 33.7 minutes on six cores (doc/results.md, CI sample and release build at commit ffd8698). tests/test_cli.py and tests/test_arcs.py stop a sample that names a cell outside the kit or leaves a pin or one sense of a pin without a vector, with the vectors in both orders. With the sky130 counterparts in CI as well (all 12 on the capacitor load, the decoder's cells on the active load), make check took 33.2 minutes on two cores at commit e7a6512 (doc/results.md, CI with both kits). ASAP7 adds its decoder's cells (the inverter family, NAND2xp5, NOR2xp33 and OAI21xp5, on both load kinds) and BUFx2 on the capacitor load alone, because its 10 counterparts took 2,707 core-seconds of jobs, 1,109 of them BUFx2's active-load sweep. make release builds AOI221xp5 and XNOR2xp5 and BUFx2's active load. With the three kits, make check took 1,532 s on two cores at commit 16ef311 (doc/results.md, ASAP7 library). With the second active load (finding B18) and make propagation on the three kits, it took 2,980 s at commit 87ee76d, within the specification's 60 minutes and past the plan's 45 (doc/results.md, GALE's own propagation). After the moves of finding G2 it took 7,185 s alone on two cores at commit 05033ee, past both, with the jobs at about twice their figures in the earlier runs (doc/results.md, CI sample and budget).
   * - E4
     - Grids of their own alone leave sg13g2_a221oi_1 near 55 KB.
     - An interpolation allowance of each arc's own, at most twice the fixed share, before any merge.
     - The Liberty writer tries grids of their own, each table's own allowance and merged vectors in that order, and reports each by size and worst share. For a221oi_1 they end at 1.99, 1.31 and 1.15 times the allowance within 50 KB, and would meet at 93,995, 57,670 and 54,775 bytes, so the estimate of about 55 KB held. tests/test_liberty.py (test_a221oi_at_the_grids_that_meet_its_allowances_passes_the_size_limit) writes an a221oi_1-shaped cell at the grids that meet, merged as the run merged it, and finds 55,081 bytes. The cell stays listed in signoff/pending with these figures. With the dense survey, a template for each related pin and table, the removal pass and the byte savings of commit 4bc9935, the merged remedy meets at 49,087 bytes and a221oi_1 is in the library (doc/results.md, Liberty grids and remedies, and make paths' a221oi design). sky130_fd_sc_hd__a221oi_1 would meet at 70,768 bytes and stays out.
   * - E5
     - signoff counts ASAP7 as plain, so its kit median bound would be 25 % on an extracted netlist.
     - The locked signoff/gale-asap7.limits.toml sets reference_plain_pct = 10.
     - signoff/gale-asap7.toml includes the locked limits. Its run on the 10-cell ASAP7 library at commit d96826e ended in SIGNOFF PASS with kit_median_error_tt_plain_pct at 2.68 %, within the 10 % (doc/results.md, ASAP7 library), and CI runs it on the decoder's cells.

Review of the third release
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - failing case
     - fix
     - covered by
   * - G1
     - A sweep job is one cell on one load kind, so mux4_1's 64 vectors on the active load would make one job of about 9,900 s, past the 35-minute budget of the longest chain.
     - A cell with more than 12 vectors gives one sweep job and one fit job for each related pin and load kind.
     - tests/test_cli.py (test_a_cell_of_13_vectors_sweeps_each_pin_as_a_job and test_a_cell_of_12_vectors_sweeps_as_one_job, each with the pins in both orders, test_mux4_1_sweeps_16_vectors_at_most_in_a_job, test_surfaces_fitted_in_parts_take_the_order_of_one_fit, test_longest_chain_of_a_split_cell_follows_each_part_with_its_own_fit). CI's a221oi_1 (21 vectors) runs split. The release of all 58 cells, which times mux4_1, is not run yet.
   * - G2
     - CI passes its budget once the whole library and the corners land. make check took 49.7 minutes on two cores at commit 87ee76d, and benching every pin of the library to find the lightest load costs 650 to 880 core-seconds at each corner with 58 cells (458 on sky130's 12 cells alone).
     - Each kit description names its lightest pin (kits/KIT.toml, library.lightest_pin), and every run benches that pin alone before any sweep. A run fails, naming both pins, if any pin that it benches is lighter, and `make release` benches every pin of every cell. CI's sample gives up the sky130 cells outside the decoder and the three-state design, then IHP mux2_1 and xnor2_1, which `make release` builds and the release configurations judge. The planted faults rerun only what their patches change, from the build's cache. The budget is a table of measured rows per kit.
     - tests/test_cli.py (test_a_pin_lighter_than_the_named_one_fails_in_both_orders, test_a_pin_as_light_as_the_named_one_passes, test_run_stops_on_a_bad_named_pin_before_any_simulation) and tests/test_kit.py (test_a_garbled_lightest_pin_is_named). The CI run alone on two cores at commit 05033ee (doc/results.md, CI sample and budget) benched the named pin first on each kit and gave the budget's rows. It took 120 minutes, so the 45-minute rule was not met there; the run of commit b975e70 met it (row H2). make kit-logic, make confirm and make report on all 58 combinational cells of sg13g2_stdcell add 49 s on two cores to what the 12 first-release cells took, and CI with them took 5,910 s of make check on two cores at commit 0dd44de while other runs shared the machine (doc/results.md, The whole library: reader, arcs and confirmation). The extra corner's CI sample comes with the corners issue.
   * - G3
     - A Dask worker that dies has its job started again on another worker, up to distributed.scheduler.allowed-failures times, while the dead worker's ngspice may still write the same run folder.
     - The flow refuses a scheduler whose allowed-failures is not 0, and each attempt of a job has a run folder of its own.
     - Not covered yet. The Dask issue brings the LocalCluster tests.
   * - G4
     - Five more three-state cells would stand on 'tool:' rows with no path check of their own.
     - make paths gains each new three-state cell in the ebufn design, and each 'tool:' row names its own path figure.
     - Not covered yet. The issue that characterises every combinational cell brings them.
   * - G5
     - A locked file that arrives in ../shared/lock before its copy fails signoff's lock check for every configuration.
     - A locked file is copied into signoff/ byte for byte before any other work.
     - signoff/gale-slow.limits.toml and signoff/gale-fast.limits.toml were copied at commit 36ea9f8, and `signoff lock` passes (0 of 5 locked files missing or changed). No configuration includes them until the corners issue.
   * - S1
     - The Liberty writer's survey read each interval at its geometric middle only. Read at 16 steps across every interval, the written o21ai_1 and nand2_1 tables came to 1.056 and 1.062 of their interpolation share, and the errors peak inside wide intervals, away from both middles (found while the third release's grid placement was tried on a copy of commit 3308f55).
     - The survey reads every interval at its geometric middle and at 15 points evenly spaced on a straight and on a log scale, along both edges and across each cell, and reads the table values as the file writes them. Each grid is then read again at 32 steps of both kinds, a template that this reading puts past its share grows on, and the run summary gives that reading beside the survey's. A survey of 8 straight steps still passed ebufn_2 and inv_8 tables that 16 read at 1.05 and 1.04, and one of 16 straight steps a sky130 buf_1 table that 32 read at 1.14, so the log-scale points were added.
     - tests/test_liberty.py (test_an_error_at_the_third_of_eight_points_fails_just_past_its_share, test_a_peak_between_the_survey_points_grows_the_grid_at_the_check, test_the_survey_interpolates_as_the_written_table_reads, test_the_survey_reads_the_values_as_written, test_a_removal_that_keeps_the_table_within_its_share_is_taken). Every cell of the three kits was written again with it at commit 4bc9935, and every written grid reads within its share at 32 steps (doc/results.md, Liberty grids and remedies).

Fifth round: CI on a machine of any size
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - failing case
     - fix
     - covered by
   * - H2
     - The two-core target sat at the specification's limit: from the figures of commit 60293d5, the moves of the plan's first draft left about 4,944 core-seconds of jobs, paths and propagation and about 939 s that do not shrink on fewer cores, 57 minutes on two cores at the eight-core run's rate and about 100 at the slower rate measured on these machines.
     - The two-core target is 45 minutes alone at the rate of the run, with make bench's points per CPU second beside each timed run, and make check is held to 5,000 core-seconds. sg13g2_a221oi_1, the sky130 and ASAP7 active loads, their active unseen points and their propagation move to make release, and CI builds the three kits' samples in one pool.
     - The runs of doc/results.md, CI sample and budget: `env HOME=<empty folder> CI=true bash .ci/run` on clean clones of commit b975e70, alone on the machine, took 873 s of make check on 8 cores and 1,707 s (28.5 minutes) with `taskset -c 0,1`, 3,013 and 2,974 core-seconds, with `make bench` at 24.90 and 28.93 points per CPU second, and both passed. The ci:two-core-time row left signoff/pending. At the 10.86 points per CPU second of the two-core run of 05033ee the same run would take about 77 minutes, so the target holds at this machine's rate and is measured again beside each timed run. The moved part ran with `make release`'s own targets on a clean clone of b975e70 (doc/results.md, The part that left CI).
   * - H4
     - A job was a cell, a job name and a run folder, and a worker opened its kit from the variable that the command line set once. In one pool for three kits a sky130_fd_sc_hd__inv_1 job would open IHP's kit, and the typ and slow capacitor jobs of one cell would share build/runs/CELL/capacitor/.
     - Every job takes its kit and corner from its caller (gale/flow.py, KitRun), and its run folder is build/runs/KIT/CORNER/CELL/JOB. gale run, paths and propagation take --kit more than once, and a cell goes to the kit whose netlist holds it.
     - tests/test_pool.py, test_one_pool_of_two_kits_and_two_corners_writes_what_separate_runs_write: IHP buf_1 at typ and at the kit's slow corner (its mos_ss models and slow Liberty, added to the kit description in the test) and sky130 buf_1 at tt run in one pool of 4 workers with GALE_KIT naming ASAP7, and every file that the run writes outside its reports, run folders and cache is the same, byte for byte, as three separate runs write. The other tests of that file cover a kit and corner named twice, an unknown kit (nokit) or corner, --corner with two kits, a second kit for a command that takes one, and cells and active words sent to their kits.

The talk's propagation
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - failing case
     - fix
     - covered by
   * - T1
     - The text copy of the talk lost the formula of slide 14. The slide names the signal whose arrival time and slew-rate maximise a weighted sum, with k_sr = 0 as latest-arrival propagation (slide 12, optimistic), k_sr = 1 approaching max slew-rate propagation (pessimistic) and k_sr = 0.5 as the half-envelope method.
     - At each cell output and edge, every switching input offers its arrival plus the arc's delay (A_i) and the arc's slew (S_i), and the output takes the arrival and slew of the candidate with the largest A_i + k_sr S_i. A tie goes to the later arrival, then to the input first given. The chosen candidate's own arrival is propagated, so a larger k_sr can move an output earlier while it lengthens its slew (the IHP decoder's slow_first event: y_n[3] fall at -24.3 % with k_sr 0 and -32.7 % with 0.5 and 1, doc/results.md).
     - tests/test_propagate.py: test_latest_arrival_at_k_0_and_larger_slew_at_k_1_in_both_orders, test_a_tie_goes_to_the_later_arrival_then_to_the_first, test_no_candidate_selects_nothing, test_k_sr_picks_the_slower_edge_from_the_earlier_input, test_an_output_without_a_switching_input_holds and test_the_arithmetic_of_two_gates_against_a_hand_calculation. make propagation gives the figures at each k_sr on each kit.

# GALE

GALE (Gate Arc and Load-ratio Extraction) characterises standard cells of the IHP SG13G2 kit from their transistor netlists alone. It reads a cell's SPICE subcircuit, derives its function and timing arcs, simulates every arc in ngspice over input slew and load ratio, fits each arc to the piecewise convex delay model of the talk "Efficient and Accurate Gate Sizing with Piecewise Convex Delay Models" (Tennakoon and Sechen), and writes Liberty that OpenSTA and Yosys read. Every number in the Liberty comes from our own ngspice runs.

Everything kit-specific is data in kits/KIT.toml: the netlist, the model lines of each corner and the kit's Liberty for its header, the ngspice start-up file, the transistor models and the netlist's length scale, the supply and bulk pins, and each first-release cell's counterpart. IHP SG13G2 (kits/ihp-sg13g2.toml) goes through every step. The sky130_fd_sc_hd counterparts (kits/sky130hd.toml, corner tt) go through every step into build/lib/gale_sky130_fd_sc_hd__tt_025C_1v80.lib, which signoff/gale-sky130.toml judges (`make lib-sky130`). The ASAP7 counterparts (kits/asap7.toml, corner tt) go into build/lib/gale_asap7sc7p5t_RVT_TT.lib, which signoff/gale-asap7.toml judges (`make lib-asap7`). The training slews keep the first release's pattern over the kit's own range (0.01 to 1.5 ns for sky130, 5 to 320 ps for ASAP7), and each input ramp lasts the slew over the share of the swing between the header's slew thresholds (20 to 80 % for IHP and sky130, 10 to 90 % for ASAP7). make paths maps the decoder onto each kit's library, and make propagation times the decoder and a two-bit adder with GALE's own propagation on each kit. `gale --kit sky130hd` and `gale --kit asap7` refuse make bench, the release summary and the CharLib commands so far.

The ASAP7 kit differs in form from the other two, and its description says how:

| ASAP7 | what GALE does |
|---|---|
| the cell netlist netlist/asap7sc7p5t_28_R.sp is extracted, each net a subcircuit of resistors and capacitors | the reader flattens the net subcircuits, joins the nodes that a resistor connects and leaves out capacitors. The benches simulate the netlist as the kit ships it. The active load's inverter takes its nets along when it scales, each capacitor times the multiplier and each resistor over it, as that many copies would |
| BSIM-CMG through OSDI, which ngspice takes only from an N line without W | every deck loads bsimcmg.osdi with `pre_osdi` and includes a copy of the netlist, outside the project, whose transistor lines begin with N and leave W out |
| devices sized in fins | the size unit is the fin (INVx1 6, INVx8 48), and c_in is in pF per fin |
| header in ps and fF | the written Liberty takes the kit's units. GALE works in ns and pF inside |
| Liberty in the flow's platform, one gzipped file per group of cells | the header comes from the INVBUF file, and the functions and arcs are compared with all four |
| no two-input mux and no three-state cell | sg13g2_mux2_1 and sg13g2_ebufn_2 have no counterpart, so there is no cell to build, no disable scan and no ebufn paths |

## Set-up and use

On a fresh machine two commands do all the set-up:

    make lib      # characterise the CI sample of the first-release cells at typ and write build/lib/gale_sg13g2_typ_1p20V_25C.lib
    make check    # unit tests, the builds of the three kits, the unseen points, the disable scan, the paths, the propagation and the sign-off runs

`make lib` makes the virtual environment in .venv on first use. `make lib CELLS="sg13g2_inv_1 ..."` characterises other cells, and `make lib CELLS=all` all 12. The inverter family is fitted as one arc, so its four cells go together.

`make lib` and `make check` build the CI sample, which is fixed in the Makefile. It holds the cells that the decoder's Liberty, make paths and make propagation read, on the capacitor load, which is all that the Liberty reads. For IHP (SAMPLE) that is the inverter family, buf_1, nand2_1, nor2_1, o21ai_1 and ebufn_2. For sky130 (SKY130_CELLS) it is the decoder's cells and ebufn_2. Each kit's ebufn_2 is characterised, and IHP's cell file is compared with its committed sample, but both are left out of the merged libraries, because two of them on a lightly loaded bus miss the path bound (three-state output capacitance, below). The ASAP7 sample (ASAP7_CELLS) is the decoder's cells and BUFx2, because Yosys's abc stops on a library without a buffer. The two active loads, which make unseen and make propagation read, run in CI on IHP alone, on the cells that IHP's propagation maps the decoder and the adder onto (the inverter family, which is fitted as one arc, nand2_1, nor2_1 and o21ai_1), with one vector for each input pin and sense (SAMPLE_ACTIVE, written CELL:PIN/VECTOR). a221oi_1, mux2_1 and xnor2_1, the active loads of sky130 and ASAP7, their active unseen points and their propagation are built and judged by `make release`. The active load (as the plan has it) is an inverter h times the driver's size whose own output carries a fanout of four. active_fo1 is the same with a fanout of one, because the driver's slew depends on how fast its receivers switch (finding B18), and GALE's propagation takes each net between the two by its receivers' own load ratio. signoff/gale.toml, gale-sky130.toml and gale-asap7.toml judge the samples.

`make check` builds the three kits' samples in one pool of jobs (`make libs`), and make paths times every design of the three kits as a job of one pool. doc/results.md, "CI sample and budget", gives the time of each row on 8 cores and on two.

### The whole library

sg13g2_stdcell holds 84 cells. kits/ihp-sg13g2.toml lists them in three parts (whole_library), and the word `whole` on gale's command line names the first:

| part | cells | characterised |
|---|---|---|
| cells | the 58 combinational timing cells of the plan's table: inverters, buffers and delay gates, NAND, NOR, AND and OR, the complex gates, XOR, XNOR and multiplexers, and the six three-state cells | make kit-logic, make confirm and make report take all 58 in CI. The 12 first-release cells are characterised, and the other 46 stand in signoff/pending, a row each, until they are built |
| not_timing | fill_1, _2, _4, _8, decap_4, _8, antennanp, tiehi, tielo, sighold | no: they carry no timing arc (sighold is a bus keeper on an inout pin) |
| sequential | the 16 flip-flops, latches and clock gates (dfrbp, dfrbpq, sdfbbp, sdfrbp, sdfrbpq, dlhq, dlhr, dlhrq, dllr, dllrq, lgcp, slgcp) | no: a later release. The plan counts 19; the kit's Liberty has 16 cells with ff, latch or clock gating groups |

The reader takes up to 6 inputs (sg13g2_mux4_1 has 64 vectors). A cell with more, or whose networks form a bridge or a loop, is named with its cause under "Cells left out" in the reports of make kit-logic and make report, and make confirm names it in its table; each of the three then fails. A cell name that the kit's netlist lacks stops the command with that name.

`make release` builds every vector of every cell of the three kits on every load kind, then runs the same proof as `make check` on the whole lists and the CharLib diff, and writes build/reports/release_typ.md. signoff/gale-release.toml, gale-sky130-release.toml and gale-asap7-release.toml judge the whole lists. Each takes the name, the locked limits and the pending rows of its kit's CI configuration, and the two share the rest of their settings through signoff/CONFIG.shared.toml (gale.shared.toml holds the faults and the committed samples).

| command | does |
|---|---|
| make release | every vector of the three kits on every load kind, the sign-off runs, unseen points, paths, propagation, the CharLib diff and the release summary |
| make liberty | step 5 alone for the sample's cells, from the models, pin files and results that the build holds, then the merge. The planted o21ai_1 fault rebuilds with it |
| make libs | the three kits' samples in one pool of jobs, then each kit's merge, as make check builds them |
| make lib-sky130 | the sky130 sample alone, into build/lib/gale_sky130_fd_sc_hd__tt_025C_1v80.lib (SKY130_ACTIVE names vectors for the active loads, none by default) |
| make lib-asap7 | the ASAP7 sample alone, into build/lib/gale_asap7sc7p5t_RVT_TT.lib (ASAP7_ACTIVE as for sky130) |
| make unseen | the fitted models against direct ngspice runs at each kit's points (tests/cases/unseen_points.csv, unseen_points_sky130hd.csv, unseen_points_asap7.csv), for the groups that the build holds. The report lists the groups that it left off the active loads |
| make paths | the decoder and the two-bit adder (rtl/adder.v), each mapped by Yosys onto the kit's library and timed from straight ramps on its inputs and again (decoder_driven, adder_driven) with each input driven through the kit's buf_1 counterpart from a 50 ps ramp, and the light_load, ebufn, ebufn_bus, light_bus_fast, light_bus and a221oi designs, in OpenSTA with GALE's Liberty against ngspice on the kit's cells. The decoder's and the adder's four designs and ebufn_bus time every input at every side vector that lets it switch or enable an output, the others at the first such side vector, on both edges. light_bus_fast and light_bus are ebufn_bus read by one inv_1, timed from u2's TE_B at the kit's fastest training slew and at 50 ps (IHP), at both levels of u1's A, with u1 off from the start and again just after it drove the bus to the start level (handed over: its TE_B rises at 100 ps, its A takes its level by 250 ps and u2's TE_B starts at 400 ps, on IHP's time scale). Each path has one input switching on its own edge with its own transition, and OpenSTA holds every other input by case analysis with the arcs of the held cell pins turned off, as ngspice runs it. A path more than 10 % from ngspice fails it. The command line names designs as DESIGN (every kit) or DESIGN:KIT. CI times the designs of PATH_DESIGNS: the adder's two designs (264 paths each) on IHP alone, decoder_driven on IHP and sky130, and every other design but a221oi, whose cell only make release builds, on each kit. make release times every design on every kit. A design that the run does not name is reported as not timed. A named design whose cell is not in the library fails, unless signoff/pending leaves that cell out, and one whose pin the kit's cell lacks is named as not timed. The netlist and OpenSTA of each design, then its ngspice runs in chunks of 12 paths, are jobs of one pool. Report: build/reports/paths_TAG.md |
| make propagation | GALE's own propagation of arrival and slew on its active-load models at k_sr 0, 0.5 and 1, beside OpenSTA with GALE's Liberty and beside ngspice, on the decoder and a two-bit ripple-carry adder (rtl/adder.v) mapped by Yosys onto the library of each kit of PROPAGATION_KITS (CI: IHP; make release: all three), each design of each kit a job of one pool. It times the stated input events of tests/cases/events_decoder.csv and events_adder.csv, where two inputs of a gate switch with different arrivals and slews, and the critical path that OpenSTA reports to each output edge. A critical path more than 10 % from ngspice, in OpenSTA with GALE's Liberty or in GALE's propagation at any k_sr, fails it. Report: build/reports/propagation_TAG.md |
| .venv/bin/gale propagate DESIGN --ksr K | GALE's arrival and slew at every output of the decoder or the adder for each stated event, at one k_sr |
| .venv/bin/gale unseen-points | draws the kit's unseen points (12 a vector and load kind, fixed seed) into the file that its description names, for the first release's cells. The points of a cell that the file already holds are kept as drawn |
| make disable-scan | the disable delay's model on both load kinds and its written Liberty tables against ngspice at the quarter points and middle of every training interval from 0.02 to 0.2 ns, where the delay turns over in slew. A point past the unseen bound fails it |
| make confirm | every sensitising vector of the 58 combinational cells of sg13g2_stdcell and of the first release's sky130 and ASAP7 counterparts through a short transient |
| make kit-logic, make report | functions on every input vector, and arcs, senses and when strings, against each kit's Liberty, for the same cells. make report prints every difference and every oddity of the kit's own groups, and lists the timing groups that make lib merged, so it runs after it |
| make charlib | arcs, senses, timing types and when strings against CharLib, run as a peer on the kit's function strings (build/reports/arcs_vs_charlib.md). make release runs it, CI does not |
| .venv/bin/gale charlib-timing CELL | CharLib and GALE's sweep deck on the same slews and loads of one cell, points per second and delays side by side |
| make histograms | error histograms per arc class, after a sign-off run |
| make bench | the sweep deck's points per second and step error on one fixed case (a benchmark, not a test) |
| .venv/bin/python doc/tools/stage_probe.py FOLDER PATH | one timed path of make paths or make propagation (FOLDER under build/paths or build/propagation) run again in ngspice with every net saved, each stage's delay and slew beside OpenSTA's. PATH is the report's label, such as "a1 fall to y_n[3] rise", and "LABEL at a2=1 te_b1=0" with the report's held inputs picks one of several side vectors (--kit sky130hd --corner tt for a sky130 folder; the probe deck does not load ASAP7's OSDI models yet) |
| .venv/bin/python doc/tools/capacitance_variants.py LIB RESULTS KIND OUT | a copy of a written Liberty whose input pins carry another capacitance that the build measured (delay_equivalent, stage_equivalent or charge_over_swing), for timing the same tables with each. A pin keeps its own value where the build has none of that kind: TE_B has no stage-equivalent value, nor has a pin larger than one inv_1 input on sky130 and ASAP7 |
| .venv/bin/python doc/tools/bus_loads.py | IHP ebufn_2's TE_B fall to Z rise on the loads of make paths' ebufn_bus, one part at a time against capacitors of the values that the build measured |
| .venv/bin/python doc/tools/edge_studies.py | nand2_1 A of IHP and sky130 timed from a straight ramp and from a real inv_1 edge, and its delay-equivalent capacitance at five driver slews |
| .venv/bin/gale logic CELL, .venv/bin/gale arcs CELL | one step, printing its JSON (`--kit sky130hd` for a sky130 cell) |
| .venv/bin/gale run --active "WORDS" CELL... | steps 3 to 5 with the active load on the words' vectors only (CELL, CELL:PIN/VECTOR,..., or all), on none for an empty string, and on every vector without the option |
| .venv/bin/gale --kit KIT[:CORNER] --kit ... run CELL... | steps 3 to 5 of several kits and corners in one pool: each cell and each word of --active goes to the kit whose netlist holds it, and each kit and corner writes its own run summary, beside build/reports/run_pool.md. paths and propagation take --kit more than once too |

Each step writes one file per cell under build/ (logic/, arcs/, results/typ/, models/typ/, lib/cells/typ/), and build/reports/ holds the run summary (run_typ.md), the unseen points, the diffs and the histograms. GALE_JOBS sets the number of worker processes (default: the number of cores) and GALE_BUILD the build folder of every step but make paths, which times the Liberty under build/lib and writes its work, its ngspice cache and its reports under build/ whatever GALE_BUILD says. Every gale command ends with a line that gives its wall seconds and its CPU seconds, worker processes and ngspice included. A cell that signoff/pending lists as not present is built but left out of the merged library.

Each cell file declares a template for each related pin and table (cell_rise, rise_transition, cell_fall, fall_transition), grown one point at a time from 5 by 5 until its tables interpolate the model within 1.5 % or 0.6 ps. The survey reads every interval at its geometric middle and 15 evenly spaced points, along both edges and across each cell, and a removal pass then takes out each point that its template can do without. Index values are placed where 4 significant digits write them exactly, so the tables are evaluated at the written index. Table values carry 4 significant digits but never finer than 0.1 ps, and the survey reads them as written. Templates with the same indices are declared once, and template names leave out the kit's cell prefix or suffix (kits/KIT.toml, library.cell_affixes). A cell that misses within 50 KB tries each table's own allowance (what the 5 % or 2 ps bound leaves after its in-sample fit error, the step share and a margin, at most twice the fixed share), then merged vectors of one pin, and is left out if all three miss. build/reports/liberty_typ_CELL.json gives each remedy tried with its size, its worst share and the worst share read again at 32 steps of every interval. `.venv/bin/python doc/tools/liberty_savings.py CELL... [--steps N...]` gives the bytes of a cell's Liberty as each saving is added in turn.

Each cell gives the pool its checks (confirmation, pin capacitance, step error, three-state second measures) and one ngspice session for each load kind that it runs. A cell with more than 12 vectors (a221oi_1 with 21, mux4_1 with 64) gives one session for each related pin and load kind instead, named LOAD:PIN in the run summary, and each is fitted as soon as it ends. Each kit and corner of the pool starts with its named lightest pin and c_in. A worker that comes free takes the ready job of the first rank: those two, then fits and Liberty, which end chains whose benches have run, then benches, the costliest first by points times devices. A cell's fit starts when its own jobs end. Each job prints a line as it ends, with its kit, corner, seconds and the count of its kit's jobs done and left, and the run summary of each kit and corner lists every job with its time, the core-seconds of each kind of job and the longest chain. Every job takes its kit and corner from its caller, and each has its own run folder, build/runs/KIT/CORNER/CELL/JOB/ (finding H4). A vector subset that leaves an input pin or one sense of a pin without a vector stops the run with the pin's name, as does a cell that no kit of the run has.

## Measures

Every figure comes from our own ngspice runs, at the thresholds of the kit's typ Liberty header (50 % for delays, 20 and 80 % for slews, slew_derate_from_library 1). Each input is a straight ramp whose 20 to 80 % time is the stated slew.

| measure | definition | reason |
|---|---|---|
| delay, slew | 50 % of the input to 50 % of the output, and 20 to 80 % of the output, each edge from its own operating point | each edge starts from a settled state, so no internal node carries charge from the edge before |
| enable delay, slew | as above, from the enabling edge, with the output starting at the opposite rail from a source through 10 MOhm | the source sets the operating point while the output floats, and 10 MOhm holds it within 1 mV against the off driver's leakage (1 GOhm left it 73 mV off) |
| disable delay | 50 % of the disabling input to the moment the current into a source that holds the output 5 % of the swing from the opposite rail falls to 10 % of its enabled value, for good | the held output stands for another driver taking the bus. The driver then works in saturation, so halving or doubling the hold level moves the figure by at most 1.1 ps, within the fit's share. No resistor or load takes part, and the table is flat in load. It trains every 5 ps of slew up to 0.1 ns, where it turns over, and runs at a 1 ps step cap |
| disable transition | the time for that hold current to fall from 80 to 20 % of its enabled value | a disabled output makes no edge, but OpenSTA warns of a disable group without transition tables |
| input pin capacitance | what the kit description names (library.pin_capacitance). IHP: the stage-equivalent capacitor, which gives a driver sized to the pin (the kit's inv_1, as many in parallel as the pin is inv_1 inputs: three for inv_4 A) the same time from its input to the end of the pin's own output edge (its far slew threshold) as the pin, when a copy of the pin's cell takes the capacitor's edge through an ideal buffer. sky130 and ASAP7: the delay-equivalent capacitor, which gives one of the kit's inv_1 the same 50 % delay as the pin. The pin's cell and its copy drive four times the pin's charge over swing in the kit's inv_1, and a pin that only enables an output (ebufn_2 TE_B) carries the delay-equivalent capacitor on every kit | the pin draws Miller charge as its own output switches, most of it after the driver's 50 % point. The delay-equivalent capacitor leaves it out, so OpenSTA hands each next stage a short edge, and it timed IHP's adder paths up to 14.6 % fast; charge over swing counts all of it at the 50 % point and timed IHP's decoder up to 18.6 % slow. The stage-equivalent one (0.73 to 0.88 of charge over swing on IHP) brings every IHP path of make paths within 10 %, at every side vector of the designs that make paths times so. A driver sized to the pin gives a large pin the edge that its own driver gives it in a design, where one inv_1 gave inv_4 A a slow edge and 3 % more capacitance, which timed two ebufn_2 on a bus 10.4 % slow. On sky130 and ASAP7 the stage-equivalent capacitance put light_load past 10 %, where the delay-equivalent one keeps every path of make paths within 10 % (doc/results.md, Pin capacitance). inv_1 A's delay-equivalent value is found again through the kit's nand2_1 within 1 % on each edge; its stage-equivalent value moves 4.2 % on the fall through nand2_1, an expected failure of tests/test_bench.py listed in signoff/pending |
| three-state output capacitance | the delay-equivalent capacitor of the output with its driver off, mean over the states that float it (ebufn_2: A low and A high): the capacitor that gives the kit's inv_1 the same 50 % delay as the output. Each state's value is found again through the kit's nand2_1 within 25 %. Charge over swing is found beside it and checked against the time constant of charging the output through 10 kOhm | OpenSTA adds it to the load of every other driver on the bus, and to the load of every table of the pin, which the tables' index takes in. The off output stack reaches Z through the transistor that A turns on, and its inner node takes its charge before a rising Z's 50 % point with A low (4.78 fF on IHP) and mostly after it with A high (2.33 fF), the other way round on a fall. No one value holds a lightly loaded bus, so ebufn_2 fails make paths there and is left out of the IHP and sky130 libraries (signoff/pending). With two IHP ebufn_2 read by one inv_1, the bus rises in 43.4 to 55.1 ps from a 20 ps enable, by the disabled driver's A and by whether it drove the bus just before, which leaves charge on the inner nodes of its off stack. OpenSTA gives that path one figure whatever the disabled driver's state, and no figure lies within 10 % of both ends (doc/results.md, Three-state output) |
| c_in | charge over swing of the inv_1 input per um of its width, found again as the charge that a step through 10 kOhm delivers (a run stops past 1 %) | sets the load capacitor C(h) = h W c_in |
| lightest load | the smallest of the rise and fall capacitance, as the Liberty carries it and delay-equivalent, of the pin that each kit description names (sg13g2_buf_1 A: 1.922 fF delay-equivalent), benched before any other. A run fails, naming both pins, if any pin that it benches is lighter | every load axis and index_2 reach down to it, and so below the Liberty's value of every pin and the delay-equivalent value that a driver sees at its 50 % point |
| active loads | an inv_1 of h times the driver's size whose output carries four times (active) or once (active_fo1) its own input capacitance; in an extracted netlist its nets scale with it | the driver's slew depends on the Miller charge that its receivers send back as they switch, and so on their own load: sg13g2_nor2_1 into an inv_1 with m = 3 gave 0.099 ns of slew with a fanout of four and 0.137 ns with one, at the same delay |
| a net's receiver fanout | each receiver's own load ratio, taken as log f over log 4 between 0 (active_fo1) and 1 (active), averaged by pin load; a receiver whose output holds counts as 1 | GALE's propagation interpolates each arc between the two active loads by it |

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, with the kit's PSP models through OSDI |
| IHP SG13G2 kit under $PDK_ROOT/ihp-sg13g2 | cell netlists, models, LEF areas and the header of the shipped typ Liberty |
| sky130A under $PDK_ROOT/sky130A | sky130_fd_sc_hd netlists, the combined models and spinit, and its tt Liberty for the header and the function and arc diffs |
| asap7 under $PDK_ROOT/asap7, and its platform under $FLOW_HOME/platforms/asap7 | the extracted R netlist, the TT models and bsimcmg.osdi; the platform's RVT TT Liberty for the header and the diffs, and its LEF for the areas |
| OpenSTA (`sta`) and Yosys | read the Liberty |
| `signoff` | the project's sign-off, one configuration per kit (signoff/gale.toml, signoff/gale-sky130.toml, signoff/gale-asap7.toml); only a last line SIGNOFF PASS is signed off |
| Python 3.11 with numpy, scipy, pandas, networkx, sympy, liberty-parser, matplotlib, pytest | installed by make into .venv |
| CharLib 1.0.0 with PySpice 1.5 | the peer of the arc diff, installed by make into .venv-charlib, because it pins numpy below 2. peers/charlib_run.py runs it on PySpice 1.5 from PyPI, whose analysis lacks the measures that CharLib reads |

Every ngspice process runs with the start-up of its kit description: for IHP, PDK=ihp-sg13g2 and a copy of the kit's .spiceinit in its run folder, because the machine's default PDK is another kit; for sky130, the kit's spinit lines; for ASAP7, `pre_osdi` of bsimcmg.osdi at the head of each deck's control section and an empty .spiceinit.

## Sign-off

`signoff` is the project's sign-off, and it is needed to judge a build. `make check` runs `signoff run` on signoff/gale.toml, gale-sky130.toml and gale-asap7.toml, and `make release` on the release configurations. Each simulates the Liberty again and judges it. Only a last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason, and that file also lists every part of the specification that is not built yet. The limits files signoff/*.limits.toml are locked copies and are never edited here.

CI runs `bash .ci/run`, which checks for the tools, runs `make check` on a fresh build, prints signoff/pending and fails when a row there excuses an accuracy check without a reason that starts with 'tool:'.

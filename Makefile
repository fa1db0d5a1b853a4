PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CORNER ?= typ
ALL := sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_o21ai_1 sg13g2_a221oi_1 \
       sg13g2_mux2_1 sg13g2_xnor2_1 sg13g2_ebufn_2 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_buf_1

# CI SAMPLE
# make lib and make check build the cells that the decoder's Liberty, make paths and make propagation read,
# with ebufn_2, every one on the capacitor load. ebufn_2's cell file is judged, and signoff/pending leaves it out
# of the merged library, because two of them on a lightly loaded bus miss the path bound. mux2_1, xnor2_1 and
# a221oi_1 (with make paths' a221oi design) are built by make release only, whose configuration
# signoff/gale-release.toml judges the whole list. The two active loads (a fanout of four and of one on the load inverter), which make
# unseen and make propagation read, run in CI on IHP alone, on the cells that IHP's make propagation maps onto
# with one vector for each input pin and sense, written CELL:PIN/VECTOR with vectors numbered as in
# build/arcs/CELL.json. The inverter family is fitted as one arc, so all four members take the same vector.
# make release runs every vector of every cell of the three kits on every load kind.
SAMPLE := sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_o21ai_1 sg13g2_ebufn_2 \
          sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_buf_1
CELLS ?= $(SAMPLE)
ifeq ($(CELLS),all)
override CELLS := $(ALL)
endif
SAMPLE_ACTIVE := sg13g2_inv_1:A/0 sg13g2_inv_2:A/0 sg13g2_inv_4:A/0 sg13g2_inv_8:A/0 \
                 sg13g2_nand2_1:A/0,B/0 sg13g2_nor2_1:A/0,B/0 sg13g2_o21ai_1:A1/0,A2/0,B1/0
ACTIVE ?= $(foreach entry,$(SAMPLE_ACTIVE),$(if $(filter $(firstword $(subst :, ,$(entry))),$(CELLS)),$(entry)))

# The package runs from this tree, not from the editable install, so that a copy of the project (a
# planted fault) runs its own code.
GALE := $(BIN)/python -m gale.cli --corner $(CORNER)
# Kits whose counterparts go through the reader, the arcs and the confirmation transients, each at the first
# corner of its description
READ_KITS := sky130hd asap7
# The sky130 counterparts. CI builds the decoder's cells and ebufn_2 on the capacitor load alone. make release
# builds all 12 with every vector on every load kind, judged by signoff/gale-sky130-release.toml, and runs their
# active-load unseen points and their propagation.
SKY130 := $(BIN)/python -m gale.cli --kit sky130hd
SKY130_ALL := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__inv_8 \
              sky130_fd_sc_hd__o21ai_1 sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__xnor2_1 \
              sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__buf_1
SKY130_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__inv_8 \
                sky130_fd_sc_hd__o21ai_1 sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 \
                sky130_fd_sc_hd__buf_1
SKY130_ACTIVE :=
# The ASAP7 counterparts, whose library has no two-input mux and no three-state cell. CI builds the decoder's
# cells and BUFx2 on the capacitor load alone (Yosys's abc stops with status B on a library without a buffer).
# AOI221xp5 and XNOR2xp5, and every vector on the active loads, are built by make release, which
# signoff/gale-asap7-release.toml judges with the whole list.
ASAP7 := $(BIN)/python -m gale.cli --kit asap7
ASAP7_ALL := INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R INVx4_ASAP7_75t_R INVx8_ASAP7_75t_R OAI21xp5_ASAP7_75t_R \
             AOI221xp5_ASAP7_75t_R XNOR2xp5_ASAP7_75t_R NAND2xp5_ASAP7_75t_R NOR2xp33_ASAP7_75t_R BUFx2_ASAP7_75t_R
ASAP7_CELLS := INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R INVx4_ASAP7_75t_R INVx8_ASAP7_75t_R OAI21xp5_ASAP7_75t_R \
               NAND2xp5_ASAP7_75t_R NOR2xp33_ASAP7_75t_R BUFx2_ASAP7_75t_R
ASAP7_ACTIVE :=
# the designs that CI's make paths times, DESIGN on every kit or DESIGN:KIT on one: the adder's 264 paths, from
# straight ramps and through buf_1, on IHP alone, and the decoder through buf_1 on IHP and sky130 (ASAP7's BUFx2
# took about 15 s a path); a221oi's cell is built by make release alone, which times every design on every kit
PATH_DESIGNS := decoder decoder_driven:ihp-sg13g2 decoder_driven:sky130hd adder:ihp-sg13g2 adder_driven:ihp-sg13g2 \
                light_load ebufn ebufn_bus light_bus_fast light_bus
# the kits whose propagation CI runs (make release: all three)
PROPAGATION_KITS := ihp-sg13g2:$(CORNER)
# the three kits in one pool of jobs (make libs, make paths)
POOL := $(BIN)/python -m gale.cli --kit ihp-sg13g2:$(CORNER) --kit sky130hd --kit asap7
CONFIGS := gale gale-sky130 gale-asap7

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: venv lib libs liberty lib-sky130 lib-asap7 unseen disable-scan paths propagation bench test kit-logic confirm report charlib histograms check signoff release clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir -e .
	touch $@

# CharLib, the peer of the arc diff, pins numpy below 2, so it has a virtual environment of its own. PyPI's
# PySpice leaves out the measures that CharLib reads, which peers/charlib_run.py puts back.
CHARLIB_VENV := .venv-charlib
$(CHARLIB_VENV)/installed:
	$(PYTHON) -m venv $(CHARLIB_VENV)
	$(CHARLIB_VENV)/bin/pip install --quiet --no-cache-dir charlib==1.0.0 PySpice==1.5
	touch $@

venv: $(VENV)/installed

# CHARACTERISATION
lib: venv
	$(GALE) run --active "$(ACTIVE)" $(CELLS)
	$(GALE) merge $(CELLS)

# step 5 alone for the cells of LIBERTY (default: the sample) from the models that the build holds, then the
# merge of the sample
LIBERTY ?= $(CELLS)
liberty: venv
	$(GALE) liberty $(LIBERTY)
	$(GALE) merge $(CELLS)

# the three kits' samples in one pool of jobs, the costliest first, then each kit's merge
libs: venv
	$(POOL) run --active "$(ACTIVE) $(SKY130_ACTIVE) $(ASAP7_ACTIVE)" $(CELLS) $(SKY130_CELLS) $(ASAP7_CELLS)
	$(GALE) merge $(CELLS)
	$(SKY130) merge $(SKY130_CELLS)
	$(ASAP7) merge $(ASAP7_CELLS)

lib-sky130: venv
	$(SKY130) run --active "$(SKY130_ACTIVE)" $(SKY130_CELLS)
	$(SKY130) merge $(SKY130_CELLS)

lib-asap7: venv
	$(ASAP7) run --active "$(ASAP7_ACTIVE)" $(ASAP7_CELLS)
	$(ASAP7) merge $(ASAP7_CELLS)

# fitted models against direct ngspice runs at points the fit never saw, every cell of the three kits a job of one
# pool
unseen: venv
	$(POOL) unseen $(CELLS) $(SKY130_CELLS) $(ASAP7_CELLS)

# the disable delay's model and Liberty tables against direct runs a quarter step apart from 0.02 to 0.2 ns,
# in the kits that have a three-state cell
disable-scan: venv
	$(GALE) disable-scan $(CELLS)
	$(SKY130) disable-scan $(SKY130_CELLS)

# decoder paths in OpenSTA against ngspice for each kit, and the SDF read back, every design of the three kits
# a job of one pool
paths: venv
	$(POOL) paths $(PATH_DESIGNS)

# GALE's own propagation at k_sr 0, 0.5 and 1 against OpenSTA with GALE's Liberty and against ngspice, on the
# decoder and the two-bit adder, for each kit of PROPAGATION_KITS (CI: IHP; make release: all three)
propagation: venv
	$(BIN)/python -m gale.cli $(foreach kit,$(PROPAGATION_KITS),--kit $(kit)) propagation

# the sweep deck's points per second and step error on one fixed case; a benchmark, not a test
bench: venv
	$(GALE) bench

# TESTS
# times prints the shell's and then its children's user and system seconds, for the CI budget
test: venv
	$(BIN)/python -m pytest -q tests; status=$$?; echo "test: user and system seconds"; times; exit $$status

# the reader's functions against each kit's Liberty, for all 58 combinational cells of sg13g2_stdcell (the word
# whole, the list of the IHP kit description) and the first release's counterparts in the other kits
kit-logic: venv
	$(GALE) compare-logic whole
	for kit in $(READ_KITS); do $(BIN)/python -m gale.cli --kit $$kit compare-logic || exit 1; done

# every vector of the same cells through a short ngspice transient
confirm: venv
	$(GALE) confirm whole
	for kit in $(READ_KITS); do $(BIN)/python -m gale.cli --kit $$kit confirm || exit 1; done

# arcs, senses and when strings of the same cells against each kit's Liberty, and the timing groups that make
# lib merged
report: venv
	$(GALE) compare-arcs whole
	for kit in $(READ_KITS); do $(BIN)/python -m gale.cli --kit $$kit compare-arcs || exit 1; done

# arcs, senses, timing types and when strings against CharLib run on the kit's function strings
charlib: venv $(CHARLIB_VENV)/installed
	$(GALE) compare-charlib

# every configuration runs and prints, and any that fails fails the target
signoff:
	status=0; for config in $(CONFIGS); do start=$$(date +%s); signoff run signoff/$$config.toml || status=1; \
	  echo "signoff: $$config took $$(( $$(date +%s) - start )) s, user and system seconds so far:"; times; done; \
	  exit $$status

# error histograms per arc class, from the sign-off run and the unseen points
histograms: venv
	$(GALE) histograms $(CELLS)

check: test kit-logic confirm libs report unseen disable-scan paths propagation
	$(MAKE) signoff
	$(MAKE) histograms

# RELEASE
# every cell and vector on every load kind, then the same proof as make check on the whole lists, judged by the
# release configurations, and the CharLib diff
RELEASE_CONFIGS := gale-release gale-sky130-release gale-asap7-release
release: venv $(CHARLIB_VENV)/installed
	$(MAKE) libs CELLS=all SKY130_CELLS="$(SKY130_ALL)" ASAP7_CELLS="$(ASAP7_ALL)" ACTIVE=all SKY130_ACTIVE= \
	  ASAP7_ACTIVE=
	$(GALE) compare-arcs $(ALL)
	$(MAKE) unseen CELLS=all SKY130_CELLS="$(SKY130_ALL)" ASAP7_CELLS="$(ASAP7_ALL)"
	$(GALE) disable-scan $(ALL)
	$(SKY130) disable-scan $(SKY130_ALL)
	$(MAKE) paths PATH_DESIGNS=
	$(MAKE) propagation PROPAGATION_KITS="ihp-sg13g2:$(CORNER) sky130hd asap7"
	$(GALE) compare-charlib
	$(MAKE) signoff CONFIGS="$(RELEASE_CONFIGS)"
	$(MAKE) histograms CELLS=all
	$(GALE) release-summary

clean:
	rm -rf build

LEAVES := atamul_bias atamul_conveyor atamul_squarers atamul_outmirror
BENCHES := thd ac vgain feedthrough bias startup supply product step model headroom
BUDGET := budget_levels budget_bias budget_conveyor budget_squarers budget_outmirror budget_path
BUDGET_CELL := budget_levels budget_path
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUTS := atamul_outmirror atamul_squarers
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot ss_hot ff_hot_low_supply
JOBS ?= $(shell nproc)
comma := ,
space := $(empty) $(empty)
export HOME ?= $(CURDIR)/build/home

.PHONY: FORCE all typical netlists schematics layout layout-plot test measurement-tests model-lint model-test model-records signoff clean plots \
	review review-squarers review-headroom headroom-table review-ysweep review-bias budget review-ports review-zsweep review-op \
	crossings routes
.DELETE_ON_ERROR:
.PRECIOUS: xschem/%.sch

all: typical

netlists: $(LEAVES:%=netlist/%.spice)

schematics: $(LEAVES:%=build/sch/%.sch) build/cir/atamul_squarers.cir

# the squarer pair is typed out by a script, since its units repeat
xschem/atamul_squarers.cir: xschem/atamul_squarers.tcl
	tclsh $< $@

build/cir/atamul_squarers.cir: xschem/atamul_squarers.tcl
	@mkdir -p build/cir
	tclsh $< $@

# schematics are typed out from the annotated subcircuits beside them
xschem/%.sch: xschem/%.cir xschem/typeout.tcl
	tclsh xschem/typeout.tcl $< $@

build/sch/%.sch: xschem/%.cir xschem/typeout.tcl
	@mkdir -p build/sch
	tclsh xschem/typeout.tcl $< $@

# xschem drops a netlist without a word when HOME has no .xschem folder
netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $<
	@test -s build/xschem/$*.spice || { echo "xschem wrote no netlist for $*" >&2; exit 1; }
	@grep -q '^\.subckt $* ' build/xschem/$*.spice || { echo "netlist of $* has no .subckt line" >&2; exit 1; }
	@grep -q '^\.ends' build/xschem/$*.spice || { echo "netlist of $* is cut short" >&2; exit 1; }
	{ echo "* netlisted by xschem from xschem/$*.sch"; grep -v '^\*\*' build/xschem/$*.spice; } > $@

layout: $(LAYOUTS:%=build/layout/%.gds)

# magic goes on after a failed command and exits 0, so a stale gds is removed first
# and the log is searched for the messages of a failed step
# the squarer pair's layout takes the nets of its units from the typed-out schematic
build/layout/atamul_squarers.gds: xschem/atamul_squarers.cir

build/layout/%.gds: layout/%.tcl layout/kit.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@! grep -E 'Error|error:|not in the edit cell|can.t change ids|must be at least' build/layout/$*.log || { echo "magic failed on $<" >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no layout for $*" >&2; exit 1; }

# layout plots for the documents, committed as doc/*_layout.png
layout-plot: $(LAYOUTS:%=build/layout/%.gds)
	$(PYTHON_EXE) doc/layout_plots.py $(foreach leaf,$(LAYOUTS),build/layout/$(leaf).gds doc/$(leaf)_layout.png)

# every bench at the typical corner, side by side with one ngspice thread each, and the table
# of what they print. signoff sim exits 1 when a row is missed, which the table shows; a bench
# that measures nothing, or an exit above 1, stops the target
typical: netlists layout
	@$(MAKE) --no-print-directory -j $(JOBS) $(BENCHES:%=build/typical/%.md)
	@head -n 2 build/typical/thd.md
	@for bench in $(BENCHES); do tail -n +3 build/typical/$$bench.md; done

build/typical/%.md: FORCE
	@mkdir -p build/typical
	@echo "simulating $* at tt"
	@rm -f $@; code=0; signoff sim signoff/atamul.toml $* --corner tt --out build/typical/$* > build/typical/$*.log 2>&1 || code=$$?; \
	  table=build/typical/$*/spec/table.md; \
	  if [ $$code -gt 1 ] || [ ! -s $$table ] || grep -q 'not measured' $$table; then \
	    cat build/typical/$*.log; echo "$* at tt measured nothing" >&2; exit 1; \
	  fi; \
	  cp $$table $@

FORCE:

measurement-tests:
	tclsh tests/meas.test

# the real-number model's own testbench, in Icarus; it stops with an error on the first failed check
build/model/model_tb.vvp: model/atamul.sv tests/model_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ model/atamul.sv tests/model_tb.sv

# the array's chip simulations may run the model in verilator, so it must lint clean there too
model-lint:
	verilator --lint-only -Wall model/atamul.sv

model-test: model-lint build/model/model_tb.vvp
	@vvp -n build/model/model_tb.vvp > build/model/model_tb.log 2>&1; status=$$?; cat build/model/model_tb.log; \
	  [ $$status -eq 0 ] && grep -q 'checks passed' build/model/model_tb.log

# records too long for CI, on the model with the parameters of the model bench at tt, written to
# doc/model_records.rst, failures too. signoff sim exits 1 when the row model is missed, and the
# records are wanted then too; a run that leaves no parameters stops the records
model-records: netlists layout
	rm -rf build/model/bench.tt
	-signoff sim signoff/atamul.toml model --corner tt --out build/model/bench.tt
	tclsh model/records.tcl build/model/bench.tt/spec/model/tt doc/model_records.rst "make model-records" "$$(git describe --always --dirty --abbrev=7)"

signoff: netlists schematics layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config; code=$$?; [ $$code -eq 0 ] || status=$$code; \
	done; exit $$status

test: measurement-tests model-test signoff
	@echo "signoff/pending:"; cat signoff/pending

# review runs, recorded in doc/review_runs.rst
review: review-squarers review-headroom review-ysweep review-bias review-ports review-zsweep review-op

review-squarers: netlists
	signoff sim signoff/atamul.toml review_squarers_sweep --corner tt --schematic
	signoff sim signoff/atamul.toml review_squarers_sweep --corner ss_cold --schematic
	signoff sim signoff/atamul.toml review_squarers_sweep --corner ff_hot --schematic

# the headroom row's bench on the schematic, which keeps the device names, at every corner;
# signoff sim exits 1 while a row is missed, and above 1 when a run fails
review-headroom: netlists
	@code=0; signoff sim signoff/atamul.toml headroom --corner $(subst $(space),$(comma),$(CORNERS)) --schematic -j $(JOBS) \
	  --out build/review/headroom || code=$$?; [ $$code -le 1 ]

# the headroom tables of doc/headroom.rst, from the run above
headroom-table: review-headroom
	tclsh doc/headroom_table.tcl build/review/headroom doc/headroom.rst "make headroom-table" "$$(git describe --always --dirty --abbrev=7)"

# the y sweep is also the row y_range, and signoff sim exits 1 while that row is missed
review-ysweep: netlists
	-signoff sim signoff/atamul.toml review_conveyor_ysweep --corner tt --schematic
	-signoff sim signoff/atamul.toml review_conveyor_ysweep --corner ss_cold --schematic

review-bias: netlists
	for corner in tt ss_cold ff_hot; do signoff sim signoff/atamul.toml review_bias_corner --corner $$corner --schematic || exit 1; done

# gain and offset budget by block, doc/gain_budget.rst, outside CI
# each run has its own folder, because signoff sim empties the folder that it writes.
# the whole-cell benches see the drawn squarer pair and output mirror extracted, as the cell is signed off, and the
# block benches see every leaf as schematic
budget: netlists layout
	@rm -rf build/budget
	@mkdir -p build/budget
	@for corner in tt ss_cold ff_hot; do for bench in $(BUDGET); do \
	  echo "simulating $$bench at $$corner"; \
	  case " $(BUDGET_CELL) " in *" $$bench "*) view= ;; *) view=--schematic ;; esac; \
	  signoff sim signoff/atamul.toml $$bench --corner $$corner $$view --out build/budget/$$bench.$$corner \
	    > build/budget/$$bench.$$corner.log 2>&1 || { cat build/budget/$$bench.$$corner.log; exit 1; }; \
	done; done
	tclsh benches/budget/table.tcl build/budget doc/gain_budget.rst "make budget" "$$(git describe --always --dirty --abbrev=7)"

review-ports: netlists
	for corner in tt ss_cold ff_hot; do signoff sim signoff/atamul.toml review_ports --corner $$corner --schematic || exit 1; done

review-zsweep: netlists
	signoff sim signoff/atamul.toml review_zsweep --corner ss_cold --schematic

# the whole cell's operating point by Newton's method alone is expected to fail, so the
# target passes only when ngspice ran and reported the failed DC solution
review-op: netlists
	-signoff sim signoff/atamul.toml review_op_newton --corner tt --schematic
	grep -H 'DC solution failed' build/signoff/atamul.sim.review_op_newton/spec/review_op_newton/tt/run.log

# crossings of the specification's ranges that its five corners leave out, run once
# outside CI from a configuration outside signoff/; every bench runs at every crossing,
# and the target fails at the end if any run failed
CROSSINGS := ff_hot_rc_high,ss_hot_rc_high,ff_cold,ss_cold_rc_low
CROSSING_BENCHES := bias startup supply vgain ac step thd feedthrough product
SIM_CORES ?= 1

crossings: netlists layout
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  echo "simulating $$bench at $(CROSSINGS)"; \
	  signoff sim benches/crossings/crossings.toml $$bench --corner $(CROSSINGS) -j $(SIM_CORES) \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || status=1; \
	  grep -v '^Not a sign-off' build/crossings/$$bench.log; \
	done; exit $$status

# datasheet plots, committed as doc/*.png
# signoff sim exits 1 when a row is missed, and the plots are wanted then too; a run that
# writes no record still stops the target, since gnuplot fails on the missing file
plots: netlists layout
	rm -rf build/plots
	-signoff sim signoff/atamul.toml product --corner tt --out build/plots/product
	-signoff sim signoff/atamul.toml step --corner tt --out build/plots/step
	-signoff sim signoff/atamul.toml thd --corner tt --out build/plots/thd
	-signoff sim signoff/atamul.toml model --corner tt --out build/plots/model
	tclsh doc/thd_harmonics.tcl build/plots/thd/spec/thd/tt/thd.dat build/plots/thd_harmonics.dat
	gnuplot -e "product='build/plots/product/spec/product/tt'; step='build/plots/step/spec/step/tt/step.dat'; harmonics='build/plots/thd_harmonics.dat'; ports='build/plots/model/spec/model/tt/ports'; out='doc'" doc/plots.gp

clean:
	rm -rf build

# gain routes study on the squarer pair alone, written to doc/gain_budget.rst, outside CI.
# each corner's i_b comes from the budget_bias run at that corner and reaches the study decks as
# parameters; the variants are study copies of the pair with other loop devices
ROUTE_VARIANTS := present body narrow wide body_narrow body_wide
ROUTE_JOBS ?= 2
STUDY_body := source 10 2
STUDY_narrow := vss 7.07 2.83
STUDY_wide := vss 14.14 1.41
STUDY_body_narrow := source 7.07 2.83
STUDY_body_wide := source 14.14 1.41

build/study/atamul_squarers_%.cir: netlist/atamul_squarers.spice benches/study/variant.tcl
	tclsh benches/study/variant.tcl $< $@ atamul_squarers_$* $(STUDY_$*)

routes: netlists $(patsubst %,build/study/atamul_squarers_%.cir,$(filter-out present,$(ROUTE_VARIANTS)))
	@rm -rf build/routes
	@mkdir -p build/routes
	signoff sim signoff/atamul.toml budget_bias --corner $(subst $(space),$(comma),$(CORNERS)) --schematic -j $(ROUTE_JOBS) \
	  --out build/routes/bias > build/routes/bias.log 2>&1 || { cat build/routes/bias.log; exit 1; }
	@$(MAKE) --no-print-directory -j $(ROUTE_JOBS) $(foreach variant,$(ROUTE_VARIANTS),$(CORNERS:%=build/routes/$(variant).%.done))
	tclsh benches/study/table.tcl build/routes doc/gain_budget.rst "make routes" "$$(git describe --always --dirty --abbrev=7)" $(ROUTE_VARIANTS)

# one study run: VARIANT.CORNER
build/routes/%.done:
	@variant=$(basename $*); corner=$(patsubst .%,%,$(suffix $*)); \
	  log=build/routes/bias/spec/budget_bias/$$corner/run.log; \
	  high=$$(awk '/^ib_high_ua = /{printf "%.6e", $$3*1e-6}' $$log); low=$$(awk '/^ib_low_ua = /{printf "%.6e", $$3*1e-6}' $$log); \
	  [ -n "$$high" ] && [ -n "$$low" ] || { echo "no i_b in $$log" >&2; exit 1; }; \
	  echo "simulating study_routes_$$variant at $$corner"; \
	  signoff sim signoff/atamul.toml study_routes_$$variant --corner $$corner --schematic --at ib_high=$$high --at ib_low=$$low \
	    --out build/routes/$*.run > build/routes/$*.log 2>&1 || { cat build/routes/$*.log; exit 1; }
	@touch $@

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/pelmdac.toml

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout stage unit test trim char reports crossings model logic flow plots sndr-spread clean

all: netlists stage

netlists: $(NETLISTS)

# xschem runs started in the same second can exit 1 or cut a netlist without the memory undo
build/xschem/%.spice: xschem/%.sch | build/xschem
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

build/xschem:
	mkdir -p $@

layout: build/layout/rpge_amp.gds

build/layout/rpge_amp.gds: layout/rpge_amp.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "magic wrote no layout for $<"; exit 1; }

stage: netlists layout
	signoff sim $(CONFIG) stage --corner typical

unit:
	$(PYTHON) -m pytest -q tools/tests

test: netlists layout unit
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; signoff run $$config; \
	done

trim: netlists layout
	-signoff sim $(CONFIG) ramp_codes --corner typical
	$(PYTHON) tools/trim_search.py build/signoff/pelmdac.sim.ramp_codes/spec/ramp_codes/typical/run.log trim/typical.spice

char: netlists layout
	signoff sim $(CONFIG) devices --corner typical
	signoff sim $(CONFIG) devices --corner slow_cold
	signoff sim $(CONFIG) devices --corner fast_hot

# model parameters at each corner without mismatch, from the same block decks as model_sndr
model: netlists layout
	@set -e; for corner in typical slow_cold fast_hot; do \
	  signoff sim $(CONFIG) model_sndr --corner $$corner --samples 0 --out build/model/$$corner; \
	  cp build/model/$$corner/spec/model_sndr/$$corner/model_corner.params build/model/$$corner.params; \
	done

logic:
	bash tb/run_logic.sh

flow:
	bash flow/run.sh

# datasheet plots from fresh runs; the label names the commit
# the model run prints its rows, and a missed own row such as sndr_margin must not stop the plots
LABEL = commit $(shell git rev-parse --short HEAD)
plots: netlists layout
	signoff sim $(CONFIG) stage --corner typical,slow_cold
	signoff sim $(CONFIG) loop_main --corner slow_cold,fast_hot
	-signoff sim $(CONFIG) model_sndr --corner fast_hot --out build/plots/model_sndr
	$(PYTHON) tools/plot_datasheet.py build/signoff/pelmdac.sim.stage/spec/stage/typical/stage.txt \
	  --plot transfer --label "typical, extracted core, $(LABEL)"
	$(PYTHON) tools/plot_datasheet.py build/signoff/pelmdac.sim.stage/spec/stage/slow_cold/stage.txt \
	  --plot transient --label "slow_cold, extracted core, $(LABEL)"
	$(PYTHON) tools/plot_loop.py build/signoff/pelmdac.sim.loop_main/spec/loop_main/slow_cold \
	  build/signoff/pelmdac.sim.loop_main/spec/loop_main/fast_hot --label "extracted core, $(LABEL)"
	$(PYTHON) tools/plot_spectrum.py build/plots/model_sndr/spec/model_sndr/fast_hot_sample_5/record.txt \
	  --label "fast_hot sample 5, model, $(LABEL)"
	$(PYTHON) tools/plot_layout.py build/layout/rpge_amp.gds doc/rpge_amp_layout.png

clean:
	rm -rf build

reports: netlists layout
	@set -e; for bench in headroom ron track; do \
	  for corner in typical slow_cold fast_hot; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --schematic; \
	  done; \
	done

# crossings of the specification's ranges, with the drawn core extracted and outside CI
# every run has its own folder and one core, so runs of one bench go in parallel
CROSSINGS := ss_hot ff_cold ff_hot_1v71 ss_cold_1v89 ss_passives_low ss_hot_passives_low ff_passives_high
CROSSING_BENCHES := stage ramp loop_main loop_parallel loop_cm startup comp_offset ron headroom
# headroom reads device operating points by schematic name, which the extraction does not keep
CROSSING_SCHEMATIC ?= headroom
CROSSING_JOBS ?= 8
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench).$(corner).log))

crossings: netlists layout
	rm -rf build/crossings
	mkdir -p build/crossings
	$(MAKE) -j $(CROSSING_JOBS) $(CROSSING_RUNS)
	$(PYTHON) tools/crossings_table.py build/crossings doc/crossings.md

crossing_bench = $(word 1,$(subst ., ,$*))
crossing_netlist = $(if $(filter $(crossing_bench),$(CROSSING_SCHEMATIC)),schematic,extracted core)
build/crossings/%.log:
	echo "netlist: $(crossing_netlist)" > $@
	signoff sim crossings/pelmdac.toml $(crossing_bench) --corner $(word 2,$(subst ., ,$*)) \
	  $(if $(filter schematic,$(crossing_netlist)),--schematic) -j 1 --out build/crossings/$* >> $@ 2>&1 \
	  || echo "exit $$?" >> $@

# the model's SNDR over more mismatch samples than sign-off runs, outside CI, tabled in doc/sndr_spread.md
# signoff sim exits non-zero on a missed row, and the table must still be written
SPREAD_SAMPLES ?= 30
SPREAD_JOBS ?= 8
sndr-spread: netlists layout
	rm -rf build/spread
	-signoff sim $(CONFIG) model_sndr --corner typical,slow_cold,fast_hot --samples $(SPREAD_SAMPLES) \
	  -j $(SPREAD_JOBS) --out build/spread > build/spread.log 2>&1
	$(PYTHON) tools/spread_table.py build/spread $(SPREAD_SAMPLES) doc/sndr_spread.md

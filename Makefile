PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/pelmdac.toml

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))

.PHONY: all netlists stage unit test trim char reports clean

all: netlists stage

netlists: $(NETLISTS)

# xschem runs started in the same second can exit 1 or cut a netlist without the memory undo
build/xschem/%.spice: xschem/%.sch | build/xschem
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

build/xschem:
	mkdir -p $@

stage: netlists
	signoff sim $(CONFIG) stage --corner typical

unit:
	$(PYTHON) -m pytest -q tools/tests

test: netlists unit
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; signoff run $$config; \
	done

trim: netlists
	-signoff sim $(CONFIG) ramp --corner typical
	$(PYTHON) tools/trim_search.py build/signoff/pelmdac.sim.ramp/spec/ramp/typical/run.log trim/typical.spice

char: netlists
	signoff sim $(CONFIG) devices --corner typical
	signoff sim $(CONFIG) devices --corner slow_cold
	signoff sim $(CONFIG) devices --corner fast_hot

clean:
	rm -rf build

reports: netlists
	@set -e; for bench in headroom ron track; do \
	  for corner in typical slow_cold fast_hot; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --schematic; \
	  done; \
	done

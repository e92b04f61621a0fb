# Aegna build, simulation and sign-off.
#   make netlist                 xschem netlists of the leaf blocks into build/netlist
#   make layout                  the core's layout (Magic) into build/layout/aegna_core.gds
#   make picture                 doc/aegna_core_layout.png from that GDS (KLayout's Python)
#   make plots [RUN=...]         doc/plots/*.png, the datasheet's curves, from a signoff run folder
#   make seq                     the sequencer: RTL bench, Yosys to sky130_fd_sc_hd, SPICE
#   make sim BENCH=ac CORNER=tt  one bench at one corner (signoff sim)
#   make main                    the whole channel at typical (tran bench, tt)
#   make signoff                 signoff run on every configuration in signoff/
#   make test                    the project's own tests (measurements, scripts, RTL bench)
#   make crossings [JOBS=2]      block benches at the process crossings, into build/crossings (outside CI)
#   make mismatch [JOBS=2]       the wake on 10 mismatch samples at tt, into build/mismatch (outside CI)
#   make r9 [JOBS=2]             en low pulses on the sequencer's transistors at ss_cold (review R9), into build/r9 (outside CI)
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
BENCH ?= ac
RUN ?= build/signoff/aegna
CORNER ?= tt

LEAVES := aegna_ota aegna_cmfb aegna_core aegna_bias aegna_input aegna_por aegna_startup
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEM := XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x \
	--rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist

CROSSINGS := sf_0v9_0c,fs_0v9_70c,ff_0v9_70c,ss_0v9_0c_low,ff_1v1_70c_high
CROSSING_BENCHES := otaeq pseudores ac stab seq_smoke por dead
JOBS ?= 2
R9_WIDTHS := 10n,1u,10u
R9_SWEEP := 15n,20n,25n,30n,40n,50n,60n,65n,70n,75n,76n,77n,78n,79n,80n,85n,90n,100n
R9_WAKE_SWEEP := 60n,78n,90n,100n,150n,300n

.PHONY: all netlist seq layout picture plots sim main signoff test crossings mismatch r9 clean
all: netlist seq

netlist: $(NETLISTS)

# xschem needs ~/.xschem to exist (CI runs with an empty HOME)
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) $<
	@test -s $@ || { echo "xschem wrote no $@"; exit 1; }
	@! grep -q '@' $@ || { echo "$@ has unevaluated attributes"; exit 1; }

# a parent schematic's netlist also depends on its children's schematics
build/netlist/aegna_core.spice: xschem/aegna_ota.sch xschem/aegna_cmfb.sch

seq: build/netlist/aegna_seq.spice

build/seq/aegna_seq_syn.v: rtl/aegna_seq.sv scripts/seq_synth.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -c scripts/seq_synth.tcl

build/netlist/aegna_seq.spice: build/seq/aegna_seq_syn.v scripts/seq2spice.py
	$(PYTHON) scripts/seq2spice.py build/seq/aegna_seq_syn.v $@

layout: build/layout/aegna_core.gds

# Magic carries on after an error in the script, so the GDS itself is the check.
build/layout/aegna_core.gds: layout/aegna_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > build/layout/magic.log 2>&1 </dev/null
	@test -s $@ || { grep -i error build/layout/magic.log | grep -v timestamp | tail -5; echo "magic wrote no $@"; exit 1; }

# KLayout's Python module lives in the EDA image's own interpreter
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
picture: build/layout/aegna_core.gds
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< doc/aegna_core_layout.png 1000

# RUN: build/signoff/aegna after make signoff, or a signoff sim --out folder with ac, noise, tran
plots:
	$(PYTHON) scripts/plots.py $(RUN) doc/plots

sim: netlist seq
	signoff sim signoff/aegna.toml $(BENCH) --corner $(CORNER)

main: netlist seq
	signoff sim signoff/aegna.toml tran --corner tt

signoff: netlist seq layout
	@rc=0; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || rc=1; \
	done; exit $$rc

# Both keep going past failing rows: the table lists every run, failures too.
crossings: netlist seq
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) \
	  --out build/crossings/runs 2>&1 | tee build/crossings/signoff.log
	$(PYTHON) scripts/figure_table.py build/crossings/runs build/crossings

mismatch: netlist seq
	@mkdir -p build/mismatch
	signoff sim benches/mismatch.toml wake --corner tt -j $(JOBS) \
	  --out build/mismatch/runs 2>&1 | tee build/mismatch/signoff.log
	$(PYTHON) scripts/figure_table.py build/mismatch/runs build/mismatch

# edge 31 is in READY, edge 12 in mid-WAKE. The table lists every run, failures too,
# and the script exits 1 when any run fails.
r9: netlist seq
	@mkdir -p build/r9
	signoff sim benches/r9.toml r9_pulses --corner ss_cold --at edge=31,12 --at width=$(R9_WIDTHS) -j $(JOBS) \
	  --out build/r9/cases 2>&1 | tee build/r9/signoff.log
	signoff sim benches/r9.toml r9_pulses --corner ss_cold --at edge=31 --at width=$(R9_SWEEP) -j $(JOBS) \
	  --out build/r9/sweep 2>&1 | tee -a build/r9/signoff.log
	signoff sim benches/r9.toml r9_pulses --corner ss_cold --at edge=12 --at width=$(R9_WAKE_SWEEP) -j $(JOBS) \
	  --out build/r9/wake_sweep 2>&1 | tee -a build/r9/signoff.log
	$(PYTHON) scripts/r9_pulses.py table build/r9/cases build/r9/sweep build/r9/wake_sweep build/r9

test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

clean:
	rm -rf build

# pontil-synth: the two commands a designer needs.
#   make run    the whole transistor loop at tt (signoff's lock bench, one corner): prints the
#               lock figures and writes doc/plots/lock_tt.png (vctrl, frequency and phase error)
#   make test   what CI runs: the Python tests, the pending list, `signoff run` over every row
#               and corner (the logic bench among them), then each bench's CPU time. Only
#               SIGNOFF PASS is signed off.
# Others: make deps (installs what the benches use), make behav (the loop on the behavioural
# views), make vco (the oscillator bench at tt, then doc/plots/tuning_tt.png from its log),
# make flow (the logic through OpenROAD, then doc/plots/routed_logic.png).

PYTHON ?= python3
CONFIG := signoff/pll.toml
# One bench a core: every bench but pump and pfdcp (two decks side by side) runs one ngspice
# thread at a time, so the sum of the benches' wall times is close to their CPU time
# (benches/cpu_time.py prints both).
JOBS ?= $(shell nproc)

.PHONY: deps run test behav vco logic pytest signoff pending cputime wireload crossings clean

deps:
	@for t in ngspice verilator iverilog signoff; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t (see README, Tools)"; exit 1; }; done
	$(PYTHON) -m pip install -q -r requirements.txt

run: deps
	signoff sim $(CONFIG) lock --corner tt
	@mkdir -p doc/plots
	cp build/signoff/pll.sim.lock/spec/lock/tt/lock.png doc/plots/lock_tt.png
	@echo "wrote doc/plots/lock_tt.png"

behav: deps
	@mkdir -p build/behav
	@printf '.include $(PDK_ROOT)/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7 rfac=1.0 cfac=1.0 cwire=1.5e-16 svt1=0.02\n' > build/behav/header.spice
	@printf 'osdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\nset ngbehavior=hsa\n' > build/behav/.spiceinit
	cd build/behav && ngspice -b ../../benches/behav_loop.sp > behav_loop.log 2>&1
	@grep -E '^(fout_ghz|vctrl_mean)' build/behav/behav_loop.log || { echo "behavioural loop failed: see build/behav/behav_loop.log"; exit 1; }

vco: deps
	signoff sim $(CONFIG) vco --corner tt
	@mkdir -p doc/plots
	$(PYTHON) benches/plot_tuning.py build/signoff/pll.sim.vco/spec/vco/tt/command.log doc/plots/tuning_tt.png "tuning curves at tt, 32 bands (bench vco)"
	@echo "wrote doc/plots/tuning_tt.png"

logic: deps
	bash benches/logic.sh

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run -j $(JOBS) $(CONFIG)

# Outside CI: every bench at every corner with each local net's wire load doubled, beside the
# 1x run that `make test` left in build/signoff/pll; the table goes into doc/wire-loads.md.
CORNER_BENCHES := vco mmd pump lock power precnt loop vcomm drift pfdcp refspur icpmm vwin
wireload: deps
	@test -d build/signoff/pll/spec || { echo "wireload: run make test first (the 1x run)"; exit 1; }
	signoff sim $(CONFIG) $(CORNER_BENCHES) -j $(JOBS) --at cwire=0.3e-15 --out build/signoff/wire2x
	$(PYTHON) benches/wireload.py build/signoff/pll build/signoff/wire2x doc/wire-loads.md

# Outside CI: each block's shortest bench at the combinations of the specification's ranges
# that the five corners do not hold; the table goes into doc/crossings.md.
CROSS_BENCHES := pump icpmm vwin drift precnt mmd
CROSSINGS := ss_cold:vdd=0.735 ss_hot:vdd=0.735 ss_cold:rfac=0.8,cfac=0.8 \
             ff_hot:vdd=0.665 ff_cold:vdd=0.665 ff_hot:rfac=1.2,cfac=1.2
crossings: deps
	@mkdir -p build/signoff/cross
	@for x in $(CROSSINGS); do \
	  corner=$${x%%:*}; at=$${x#*:}; name=$$corner-$$(echo $$at | tr '=,' '-_'); \
	  echo "signoff sim $(CONFIG) $(CROSS_BENCHES) --corner $$corner --at $$at"; \
	  signoff sim $(CONFIG) $(CROSS_BENCHES) -j 2 --corner $$corner --at $$(echo $$at | sed 's/,/ --at /g') \
	    --out build/signoff/cross/$$name > build/signoff/cross/$$name.log 2>&1 & \
	done; wait
	$(PYTHON) benches/crossings.py build/signoff/cross doc/crossings.md

# Outside CI: fractional spur and jitter at 5.5625 GHz for each modulator order, from the model
# alone on the blocks of a tt loop run (model/modes_tt.txt names the run).
.PHONY: modes
modes:
	$(PYTHON) model/modes.py model/modes_tt.txt

# Outside CI: the noise estimate against transients with noise sources of stated density (the
# loop bench at tt with NOISE_CHECK=1, about 20 minutes on two cores). It passes when every
# comparison is within 20 %; doc/dev/noise-notes.md records the last run.
.PHONY: noise-check
noise-check: deps
	-NOISE_CHECK=1 signoff sim $(CONFIG) loop --corner tt --out build/signoff/noise-check
	@log=build/signoff/noise-check/spec/loop/tt/command.log; \
	  grep -E '^(noise check|ring alone|oscillator)' $$log; \
	  grep -q '^noise check: wall time' $$log && ! grep -q 'off by more than' $$log

cputime:
	$(PYTHON) benches/cpu_time.py $(CONFIG) build/signoff/pll

pending:
	@echo "--- signoff/pending: what is not signed off yet"
	@cat signoff/pending

# The logic bench runs once, as signoff's bench logic; its listed misses are printed after the run.
test: deps
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory pending
	@status=0; signoff run -j $(JOBS) $(CONFIG) || status=$$?; \
	  echo "--- logic bench (signoff bench logic): listed misses and totals"; \
	  grep -E 'MISS|checks|compared' build/signoff/pll/spec/logic/tt/command.log || status=1; \
	  $(PYTHON) benches/cpu_time.py $(CONFIG) build/signoff/pll || status=1; exit $$status

clean:
	rm -rf build

# The logic through the kit's OpenROAD flow (signoff's bench flow, about 20 minutes on two
# cores), then the picture of the routed block.
.PHONY: flow
flow: deps
	signoff sim $(CONFIG) flow
	$${PYTHON_EXE:-python3} doc/plots/routed_logic.py build/signoff/pll.sim.flow/spec/flow/tt/flow/run doc/plots/routed_logic.png

# NEWTAP build

RTL := rtl/newtap_sync.sv rtl/newtap_reset_sync.sv rtl/newtap_counter.sv \
       rtl/newtap_thermometer.sv rtl/newtap_logic.sv

IVERILOG := iverilog -g2012 -Wall -Wno-timescale
COSIM := build/cosim

.PHONY: all cosim clean

all: cosim

# d_cosim logic of the mixed-mode benches
cosim: $(COSIM)/range_cosim.vvp $(COSIM)/offset_cosim.vvp $(COSIM)/newtap_cosim.vvp

$(COSIM)/range_cosim.vvp: benches/range_cosim.sv benches/threshold_search.sv
$(COSIM)/offset_cosim.vvp: benches/offset_cosim.sv benches/threshold_search.sv $(RTL)
$(COSIM)/newtap_cosim.vvp: benches/newtap_cosim.sv $(RTL)

$(COSIM)/%.vvp: | $(COSIM)
	$(IVERILOG) -s $* -o $@ $^

$(COSIM):
	mkdir -p $@

clean:
	rm -rf build/cosim

# whole circuit at typical, with its plot of the codes
SIM_DIR := build/signoff/newtap.sim.tap/spec/tap/typ_27C_1v20

.PHONY: deps sim test pytest signoff

# Python packages of the scripts and tests
deps:
	python3 -m pip install -q --disable-pip-version-check numpy pytest matplotlib

sim: deps cosim layout
	signoff sim signoff/newtap.toml tap --corner typ_27C_1v20
	mkdir -p doc/plots
	python3 scripts/plot_codes.py $(SIM_DIR)/codes.txt doc/plots/tap_codes.png

# measurement tests, then the sign-off of every configuration, whole
test: deps cosim pytest signoff

pytest:
	python3 -m pytest -q tests

# the CPU table is printed whatever the verdict, and the verdict sets the exit status
signoff: cosim layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== CPU minutes of every bench"; python3 scripts/bench_minutes.py build/signoff || status=1; \
	exit $$status

# the datasheet's plots, from the run folders of the last `make signoff` (or `make test`)
.PHONY: plots
plots: deps
	python3 scripts/datasheet_plots.py build/signoff/newtap doc/plots
	python3 scripts/plot_codes.py build/signoff/newtap/spec/tap/typ_27C_1v20/codes.txt doc/plots/tap_codes.png

# the tap logic through the stock OpenROAD flow, timed at the slow and fast Liberty corners
.PHONY: flow
flow:
	SIGNOFF_DIR=build/flow bash flow/run_flow.sh

# what the sweep records simulate
RECORD_NETLISTS := on the merged extraction of the drawn core (slicer_trim) and the schematic of the other blocks

# -10 mV lock over 20 seeds at the corner with the largest local step, recorded in doc/
# The corner is the one with the largest held step over the 20 seeds at +10 mV in the last whole run
# (run U, on the extracted core: 1.74 mV at ff_85C_1v32 and at typ_27C_1v20, 1.67 at ss_m40C_1v08;
# ff_85C_1v32 also has the largest centre step, 1.685 mV).
OFFSET_SWEEP_CORNER ?= ff_85C_1v32
.PHONY: offset-sweep offset-sweep-record
offset-sweep: deps cosim layout
	@mkdir -p build; status=0; \
	signoff sim signoff/newtap.toml offset --corner $(OFFSET_SWEEP_CORNER) --at level=-0.01 -j $(SWEEP_JOBS) --out build/offset_sweep > build/offset_sweep.log 2>&1 || status=$$?; \
	echo $$status > build/offset_sweep.status; \
	$(MAKE) --no-print-directory offset-sweep-record; \
	exit $$status

# doc/offset_sweep.md from the log and run folders of the last offset-sweep
offset-sweep-record:
	@status=$$(cat build/offset_sweep.status); \
	{ echo "# Offset bench at -10 mV over 20 seeds"; echo; \
	  echo "Written by \`make offset-sweep\`, which runs \`signoff sim signoff/newtap.toml offset --corner $(OFFSET_SWEEP_CORNER) --at level=-0.01\` $(RECORD_NETLISTS)."; \
	  echo "The corner is the one with the largest local step in the 20-seed runs at +10 mV. signoff sim applies the level to every row of the bench, so each row line below is a -10 mV run, whatever its name; exit status $$status. The rows that run once a corner are judged here on the one nominal run; when its residual is far below the 2 mV limit, signoff doubts that residual_mv is in mV and leaves those rows not measured, which makes the exit status non-zero."; \
	  echo; echo '```'; cat build/offset_sweep.log; echo '```'; echo; \
	  echo "Each seed, from its run log by scripts/seed_table.py (largest is the maximum over the runs with a figure):"; echo; \
	  python3 scripts/seed_table.py build/offset_sweep/spec/offset $(OFFSET_SWEEP_CORNER)_level_-0.01 residual_mv held_step_mv before_mv held_code; \
	} > doc/offset_sweep.md

# trim reference settling after the supply ramp and itr_a's headroom, three corners, recorded in doc/
.PHONY: power-up
power-up: deps layout
	@mkdir -p build; status=0; \
	signoff sim benches/power_up.toml power_up pq_low --corner typ_27C_1v20,ss_m40C_1v08,ff_85C_1v32 -j $(SWEEP_JOBS) --out build/power_up > build/power_up.log 2>&1 || status=$$?; \
	{ echo "# Trim reference after power-up, and the lowest P and Q"; echo; \
	  echo "Written by \`make power-up\`, which runs \`signoff sim benches/power_up.toml power_up pq_low --corner typ_27C_1v20,ss_m40C_1v08,ff_85C_1v32\` $(RECORD_NETLISTS); exit status $$status."; \
	  echo "settle_us is the last time a probe unit on the trim DAC's reference gate lies 1% away from its current at 60 us, after a 200 ns supply ramp with the clock held high. itr_a_headroom_v is avdd less the itr_a pin, against the bias tree's output limit of about 0.26 V."; \
	  echo "pq_low clocks a slicer at code 63 (hi) and one at code 0 (lo) with the input at 0: the lowest P and Q and trim cascode drain-source voltages over 10 cycles, and in the evaluation from the falling edge at 7.475 us the times (ns after the edge) of the decision (done) and of the lowest point, with both voltages at done."; \
	  echo; echo '```'; cat build/power_up.log; echo '```'; } > doc/power_up.md; \
	exit $$status

# drawn core: its GDS, and the extraction that the benches simulate
# Magic's extraction draws every trim unit and dummy as devices of their own (667 MOS); the benches
# take it with the parallel devices merged and the shorted dummies dropped (112 MOS, all of Magic's
# capacitance), which the sign-off matches against the schematic before it simulates it.
# The extraction runs on a copy of the core configuration without its extracted key, since signoff
# refuses that key while the file it names is missing or stale (a clean clone, a changed schematic).
.PHONY: layout
layout: build/gds/slicer_trim.gds build/merged/slicer_trim.spice

build/gds/slicer_trim.gds: layout/slicer_trim.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/slicer_trim.py $@

build/merged/slicer_trim.spice: build/gds/slicer_trim.gds spice/slicer_trim.sp spice/slicer.sp spice/trim_dac.sp scripts/merge_parallel.py
	mkdir -p build/merged
	grep -v '^extracted' signoff/newtap_core.toml > build/core_extract.toml
	signoff extract build/core_extract.toml slicer_trim
	python3 scripts/merge_parallel.py build/extracted/slicer_trim.spice $@

# each block's shortest bench once at the crossings that the ranges allow, recorded in doc/
# The range bench holds the slicer, its trim DAC, trim_ref and the bias tree; wdac the weight DAC.
# The passives crossings run the range bench alone, since the weight DAC has no rppd or MIM.
# cap_carea is the kit's MIM capacitance per area: 1.65e-15 at wcs, 1.35e-15 at bcs.
SWEEP_JOBS ?= 2
CROSSINGS := slow_cold_1v32 slow_hot fast_hot_1v08 fast_cold passives_wcs_ff passives_bcs_ss
slow_cold_1v32_args := range wdac --corner ss_m40C_1v08 --at vdd=1.32 --at dvdd=1.32
slow_hot_args := range wdac --corner ss_m40C_1v08 --at temp=85
fast_hot_1v08_args := range wdac --corner ff_85C_1v32 --at vdd=1.08 --at dvdd=1.08
fast_cold_args := range wdac --corner ff_85C_1v32 --at temp=-40
passives_wcs_ff_args := range --corner ff_85C_1v32 --at rsh_rppd=286 --at cap_carea=1.65e-15
passives_bcs_ss_args := range --corner ss_m40C_1v08 --at rsh_rppd=234 --at cap_carea=1.35e-15

.PHONY: crossings
crossings: deps cosim layout
	@mkdir -p build/crossings; status=0; \
	{ echo "# Crossings of the corners"; echo; \
	  echo "Written by \`make crossings\` $(RECORD_NETLISTS). Each section is one \`signoff sim\` command on benches/crossings.toml (the range and wdac benches with the centre step, step ratio, compression and compliance rows, and the trim range rows of the specification), its exit status and all that it printed, failures included. The range bench holds the slicer, its trim DAC, trim_ref and the bias tree, and the wdac bench the weight DAC. The passives crossings run the range bench alone, since the weight DAC has no rppd or MIM; the range bench prints the sheet resistance and MIM capacitance per area that it simulated."; \
	} > doc/crossings.md; \
	$(foreach crossing,$(CROSSINGS), \
	  command="signoff sim benches/crossings.toml $($(crossing)_args) --samples 0 -j $(SWEEP_JOBS)"; \
	  echo "== $(crossing): $$command"; \
	  result=0; $$command --out build/crossings/$(crossing) > build/crossings/$(crossing).log 2>&1 || result=$$?; \
	  [ $$result -eq 0 ] || status=1; \
	  { echo; echo "## $(crossing)"; echo; echo "\`$$command\`, exit status $$result."; \
	    echo; echo '```'; cat build/crossings/$(crossing).log; echo '```'; } >> doc/crossings.md;) \
	exit $$status

# local trim steps at 31/32 and 47/48 over 20 seeds at the slow and fast corners, recorded in doc/
.PHONY: dr3-sweep dr3-sweep-record
dr3-sweep: deps cosim layout
	@mkdir -p build; status=0; \
	$(DR3_COMMAND) -j $(SWEEP_JOBS) --out build/dr3_sweep > build/dr3_sweep.log 2>&1 || status=$$?; \
	echo $$status > build/dr3_sweep.status; \
	$(MAKE) --no-print-directory dr3-sweep-record; \
	exit $$status

DR3_COMMAND := signoff sim benches/dr3.toml range --corner ss_m40C_1v08,ff_85C_1v32 --samples 20

# doc/dr3_sweep.md from the log and run folders of the last dr3-sweep
dr3-sweep-record:
	@status=$$(cat build/dr3_sweep.status); \
	{ echo "# Local trim steps at 31/32 and 47/48 over 20 seeds"; echo; \
	  echo "Written by \`make dr3-sweep\`, which runs \`$(DR3_COMMAND)\` $(RECORD_NETLISTS); exit status $$status."; \
	  echo "The rows of benches/dr3.toml set local = 1 on the range bench, whose last two searches then run at codes 47 and 48 in place of the pair that holds +34 mV. step_31_32_mv is the step from code 31 to 32 and step_hi_mv the step from 47 to 48, each against the 1.9 mV bound that the offset bench holds the local step to. The nominal lines are the included trim-range rows, at local = 0."; \
	  echo; echo '```'; cat build/dr3_sweep.log; echo '```'; \
	  for corner in ss_m40C_1v08 ff_85C_1v32; do \
	    echo; echo "$$corner, each seed from its run log by scripts/seed_table.py (largest is the maximum over the runs with a figure):"; echo; \
	    python3 scripts/seed_table.py build/dr3_sweep/spec/range $${corner}_local_1 step_31_32_mv step_hi_mv centre_step_mv; \
	  done; \
	} > doc/dr3_sweep.md

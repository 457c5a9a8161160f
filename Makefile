# tahr_ldo build and checks
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build function test

# build from source, then the function bench at typical
all: function

build: seq layout model

function: build
	signoff sim signoff/ldo.toml function --corner tt

# own tests, then sign-off of every configuration
test: build
	tclsh tests/run.tcl $(CONFIGS)

include rtl/seq.mk
include layout/layout.mk
include model/model.mk

# records outside CI
.PHONY: headroom
headroom:
	signoff sim signoff/ldo.toml headroom --corner ss_cold,ss_hot --schematic

# wake into 10 mA at every corner and both supply ends
.PHONY: wake-loaded
wake-loaded: build
	status=0; \
	for corner in tt ss_cold ss_hot ff_hot; do \
		signoff sim signoff/ldo.toml wake --corner $$corner --at rload=140 --at vdd=1.65,1.95 || status=1; \
	done; \
	exit $$status

# no-load ring-down at every corner
.PHONY: ringdown
ringdown:
	status=0; \
	for corner in tt ss_cold ss_hot ff_hot; do \
		signoff sim signoff/ldo.toml ringdown --corner $$corner --at vdd=1.65,1.95 || status=1; \
	done; \
	exit $$status

# waveform plots of one corner, both supply ends (make plot-step CORNER=ss_cold)
# Plots are made from whatever the runs wrote, also when a row is missed.
CORNER ?= tt
.PHONY: plot-step plot-wake plot-function
plot-step:
	signoff sim signoff/ldo.toml step --corner $(CORNER) --at vdd=1.65,1.95 --at plot=1 -j 2 \
		--out build/signoff/plot-step || echo "plot-step: see the runs above"
	tclsh benches/plot.tcl build/signoff/plot-step/spec/step build/plots/step 9.5:13.5 39.5:43.5

plot-wake: build
	signoff sim signoff/ldo.toml wake --corner $(CORNER) --at vdd=1.65,1.95 --at rload=1.4k,140 --at plot=1 -j 2 \
		--out build/signoff/plot-wake || echo "plot-wake: see the runs above"
	tclsh benches/plot.tcl build/signoff/plot-wake/spec/wake build/plots/wake

plot-function: build
	signoff sim signoff/ldo.toml function --corner $(CORNER) --at plot=1 -j 1 \
		--out build/signoff/plot-function || echo "plot-function: see the runs above"
	tclsh benches/plot.tcl build/signoff/plot-function/spec/function build/plots/function

# crossings of the specification's ranges beyond the locked corners, one sim at a time
LOOP_POINTS := --at iload=0,50u,100u,200u,500u,3m,10m --at cload=10p,100p
CROSSINGS := build/records/crossings
.PHONY: crossings
crossings: build
	status=0; \
	signoff sim records/ldo_records.toml step --corner ss_cold_hv,ss_hot_hv -j 2 \
		--out $(CROSSINGS)/step_hv || status=1; \
	signoff sim records/ldo_records.toml step --corner ff_cold,ss_cold_rclow,ss_hot_rclow,ff_hot_rchigh \
		--at vdd=1.65,1.95 -j 2 --out $(CROSSINGS)/step || status=1; \
	signoff sim records/ldo_records.toml loop --corner ss_cold_hv,ss_hot_hv $(LOOP_POINTS) -j 2 \
		--out $(CROSSINGS)/loop_hv || status=1; \
	signoff sim records/ldo_records.toml loop --corner ff_cold,ss_cold_rclow,ss_hot_rclow,ff_hot_rchigh \
		$(LOOP_POINTS) --at vdd=1.65,1.95 -j 2 --out $(CROSSINGS)/loop || status=1; \
	signoff sim records/ldo_records.toml loop --corner ss_hot --at iload=10m --at cload=100p \
		--at cn1_extra=0,20f -j 2 --out $(CROSSINGS)/loop_n1_ss || status=1; \
	signoff sim records/ldo_records.toml loop --corner ff_hot --at iload=0 --at cload=10p \
		--at cn1_extra=0,20f -j 2 --out $(CROSSINGS)/loop_n1_ff || status=1; \
	signoff sim records/ldo_records.toml shutdown --corner fs_hv,sf_hv -j 2 \
		--out $(CROSSINGS)/shutdown || status=1; \
	exit $$status

# quiescent current by block, typical, 1.8 V, 27 C
.PHONY: iq-breakdown
iq-breakdown: layout
	tclsh benches/split_supply.tcl -core spice/ldo_core.spice -subckt ldo_core \
		-o build/records/ldo_core_split.spice \
		-split 'VIN ldo_bias ldo_erramp ldo_afb ldo_sre ldo_pass' -split 'VOUT ldo_afb ldo_sre ldo_pass'
	signoff sim records/ldo_records.toml iq_blocks --corner tt --at vdd=1.8 --at temp=27 -j 1 --out build/records/iq

# Av's pole against the inner loop's crossover, 10 mA, 10 pF, every corner, both supply ends
.PHONY: pz
pz: layout
	signoff sim records/ldo_records.toml afb_pole --corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.65,1.95 \
		--at iload=10m --at cload=10p -j 2 --out build/records/pz

# supply rejection and line step of the extracted core at every corner: records, judged by
# no row, that `signoff run` leaves out
.PHONY: supply-records
supply-records: build
	status=0; \
	signoff sim signoff/ldo.toml psr --corner tt,ss_cold,ss_hot,ff_hot --at iload=100u,10m --at cload=10p,100p \
		-j 2 --out build/records/psr || status=1; \
	signoff sim signoff/ldo.toml line --corner tt,ss_cold,ss_hot,ff_hot --at iload=1m,10m -j 2 \
		--out build/records/line || status=1; \
	exit $$status

# datasheet curves, each from one named run, into doc/plots (committed)
SHEET_RUNS := build/sheet
SHEET_PLOTS := doc/plots
SHEET_LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
NEED_GNUPLOT = @command -v gnuplot >/dev/null || { echo "$@: gnuplot is missing (apt-get install gnuplot-nox)"; exit 1; }
.PHONY: datasheet-plots sheet-step sheet-loop sheet-wake sheet-iq sheet-layout sheet-psr sheet-line sheet-ref

datasheet-plots: sheet-step sheet-loop sheet-wake sheet-iq sheet-layout sheet-psr sheet-line sheet-ref

# load step at the undershoot's worst corner, ss_hot and 1.65 V
sheet-step: build
	$(NEED_GNUPLOT)
	signoff sim signoff/ldo.toml step --corner ss_hot --at vdd=1.65 --at plot=1 -j 1 --out $(SHEET_RUNS)/step
	for load in 100pF 10pF; do \
		tclsh benches/plot.tcl -figure $(SHEET_RUNS)/step/spec/step $$load.data $(SHEET_PLOTS)/step_$$load.png \
			VOUT/VG,N1,X 9.5:13.5 39.5:43.5 || exit 1; \
	done

# main-loop gain and phase, no load and 10 mA, 10 and 100 pF, typical
# temp is given because pm_afb_cold's own -40 C would otherwise add four runs
sheet-loop: build
	$(NEED_GNUPLOT)
	signoff sim signoff/ldo.toml loop --corner tt --at vdd=1.8 --at temp=27 --at iload=0,10m --at cload=10p,100p -j 2 \
		--out $(SHEET_RUNS)/loop
	tclsh benches/bode.tcl $(SHEET_RUNS)/loop/spec/loop
	tclsh benches/plot.tcl -bode $(SHEET_RUNS)/loop/spec/loop bode.txt $(SHEET_PLOTS)/loop_gain.png

# wake into 1 mA at the slowest corner, ss_hot and 1.65 V
# ref_sel and temp are given so that the internal-mode rows add no runs; iq_int,
# judged on this one run at 1 mA, is missed, so the plot is made regardless
sheet-wake: build
	$(NEED_GNUPLOT)
	signoff sim signoff/ldo.toml wake --corner ss_hot --at vdd=1.65 --at rload=1.4k --at ref_sel=0 --at temp=105 \
		--at plot=1 -j 1 --out $(SHEET_RUNS)/wake || echo "sheet-wake: see the run above"
	tclsh benches/plot.tcl -figure $(SHEET_RUNS)/wake/spec/wake sequence.data $(SHEET_PLOTS)/wake.png \
		EN,PGOOD/BIAS_EN,AMP_EN,PASS_EN/VOUT

# quiescent current against temperature, typical, 1.8 V (records configuration:
# each run takes over 20 minutes)
sheet-iq: build
	$(NEED_GNUPLOT)
	@mkdir -p $(SHEET_RUNS)
	set -o pipefail; signoff sim records/ldo_records.toml iq --corner tt --at vdd=1.8 --at temp=-40,27,105 -j 2 \
		--out $(SHEET_RUNS)/iq 2>&1 | tee $(SHEET_RUNS)/iq.log
	tclsh benches/sweep.tcl $(SHEET_RUNS)/iq.log iq iq_ua temp $(SHEET_RUNS)/iq_temp.txt
	tclsh benches/plot.tcl -points $(SHEET_RUNS)/iq_temp.txt $(SHEET_PLOTS)/iq_temp.png \
		"iq: tt, 1.8 V, no load" "temperature (C)" "quiescent current (uA)"

# supply rejection and line step at 10 mA into 100 pF: the extracted core at tt and its
# worst corner (ss_hot for rejection, ss_cold for the line step), the model fitted at each
comma := ,
space := $(subst ,, )
SHEET_PSR_CORNERS := tt ss_hot
SHEET_LINE_CORNERS := tt ss_cold
sheet-psr: build
	$(NEED_GNUPLOT)
	signoff sim signoff/ldo.toml psr --corner $(subst $(space),$(comma),$(SHEET_PSR_CORNERS)) \
		--at iload=10m --at cload=100p --at plot=1 -j 2 --out $(SHEET_RUNS)/psr
	signoff sim signoff/ldo.toml model --corner $(subst $(space),$(comma),$(SHEET_PSR_CORNERS)) -j 2 \
		--out $(SHEET_RUNS)/psr-model
	tclsh benches/model_records.tcl sheet-psr $(SHEET_RUNS)/psr $(SHEET_RUNS)/psr-model $(SHEET_PSR_CORNERS)

sheet-line: build
	$(NEED_GNUPLOT)
	signoff sim signoff/ldo.toml line --corner $(subst $(space),$(comma),$(SHEET_LINE_CORNERS)) \
		--at iload=10m --at plot=1 -j 2 --out $(SHEET_RUNS)/line
	signoff sim signoff/ldo.toml model --corner $(subst $(space),$(comma),$(SHEET_LINE_CORNERS)) -j 2 \
		--out $(SHEET_RUNS)/line-model
	tclsh benches/model_records.tcl sheet-line $(SHEET_RUNS)/line $(SHEET_RUNS)/line-model $(SHEET_LINE_CORNERS)

# VBG against temperature at the nominal code and both ends of the trim, typical, 1.8 V
SHEET_REF_RUNS := $(SHEET_RUNS)/ref/spec/ref_tempco
sheet-ref:
	$(NEED_GNUPLOT)
	signoff sim signoff/ldo.toml ref_tempco --corner tt --at vdd=1.8 --at code=0,32,63 --at plot=1 -j 3 \
		--out $(SHEET_RUNS)/ref
	@mkdir -p $(SHEET_PLOTS)
	for code in 0 32 63; do \
		test -s $(SHEET_REF_RUNS)/tt_code_$$code.0_plot_1.0_vdd_1.8/vbg_temp.data || { echo "$@: no curve at code $$code"; exit 1; }; \
	done
	printf '%s\n' "set terminal pngcairo size 640,400 font 'sans,9'" "set output '$(SHEET_PLOTS)/ref_vbg_temp.png'" \
		"set title 'ldo_ref: VBG against temperature, tt, 1.8 V' noenhanced" "set grid" \
		"set xlabel 'temperature (C)'" "set ylabel 'VBG (V)'" "set key outside right" \
		"plot for [code in '63 32 0'] '$(SHEET_REF_RUNS)/tt_code_'.code.'.0_plot_1.0_vdd_1.8/vbg_temp.data' using 1:2 with lines linewidth 1.5 title 'code '.code" \
		| gnuplot
	@test -s $(SHEET_PLOTS)/ref_vbg_temp.png && echo "sheet-ref: $(SHEET_PLOTS)/ref_vbg_temp.png"

# the drawn core cells
sheet-layout: layout
	@command -v klayout >/dev/null || { echo "$@: klayout is missing"; exit 1; }
	@mkdir -p $(SHEET_PLOTS)
	for cell in $(LAYOUT_CELLS); do \
		klayout -zz -r layout/picture.py -rd gds=build/layout/$$cell.gds -rd lyp=$(SHEET_LYP) \
			-rd png=$(SHEET_PLOTS)/layout_$$cell.png || exit 1; \
	done

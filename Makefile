# tolrailbuffer

CELLS := bias inpairs summing classab chopin chopfold chopclk
LEVELS := core rropamp tolrailbuffer
BENCHES := openloop loop follower_dc offset_mc thd supply function step slew startup noise sleep wake
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3

.PHONY: all netlist layout layout-rules antenna picture model results test pytest signoff headroom crossings nqs mismatch sigma power-down plots views model-records adc-driver chop-records chop-floor chop-crossings chop-headroom clean

all: results

# a recipe that fails leaves no half-made target behind
.DELETE_ON_ERROR:

# netlist each leaf cell from its schematic, and copy the levels above without their wire loads for LVS
netlist: $(CELLS:%=build/xschem/%.spice) $(LEVELS:%=build/spice/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ does not define .subckt $*"; rm -f $@; exit 1; }

# The joining wires' loads (cparasitic) stand for what the leaves' own extractions lack,
# so they belong in simulation only; the drawn levels are compared without them.
build/spice/%.spice: spice/%.spice
	@mkdir -p build/spice
	grep -v ' cparasitic ' $< > $@

# draw the whole buffer and every cell in it in Magic, then add EXTBlock over the rppd resistors
LAYOUT_CELLS := bias inpairs summing classab core rropamp tolrailbuffer
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
TOP_GDS := build/layout/tolrailbuffer.gds

layout: $(TOP_GDS)

$(TOP_GDS): $(wildcard layout/*.tcl) layout/extblock.py
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/build.tcl < /dev/null
	@for cell in $(LAYOUT_CELLS); do $(PYTHON) layout/extblock.py build/layout/$$cell.gds || exit 1; done

# pictures of the whole buffer and of the core for the documents, generated from the built GDS
picture: layout
	$(PYTHON) layout/render.py $(TOP_GDS) doc/tolrailbuffer.png 1200
	$(PYTHON) layout/render.py build/layout/core.gds doc/core.png 1200

# compile the Verilog-A model that the model bench fits
model: build/model/tolrailbuffer.osdi

build/model/tolrailbuffer.osdi: model/tolrailbuffer.va
	@mkdir -p build/model
	openvaf model/tolrailbuffer.va -o $@

# run every bench at the typical corner and keep the table
results: netlist layout model
	signoff sim signoff/tolrailbuffer.toml $(BENCHES) --corner tt
	cp "$$(ls -td build/signoff/tolrailbuffer.sim.*/spec | head -n 1)/table.md" build/results-tt.md
	@echo "results: build/results-tt.md"

# measurement tests, then the whole sign-off on every configuration
test: pytest layout-rules antenna signoff

pytest:
	$(PYTHON) -m pytest -q tests

# substrate-tie distance and wide-metal spacing on the whole buffer
layout-rules: layout
	$(PYTHON) -m measure.layout_rules $(TOP_GDS)

# the kit's antenna deck on the whole buffer, report and KLayout's output in build/antenna
antenna: layout
	$(PYTHON) -m measure.antenna $(TOP_GDS) --out build/antenna

signoff: netlist layout model
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# record Vds - Vdsat of every stacked device at the four headroom cases, outside CI
HEADROOM_RUN ?= runs/2026-12-25-corners
HEADROOM_DIR := build/signoff/tolrailbuffer.sim.headroom/spec/headroom
HEADROOM_CASES := "ss_cold" "ff_hot" "ff_hot vdd=1.14" "ss_cold vdd=1.32"

headroom: netlist layout
	@mkdir -p $(HEADROOM_RUN)
	@for case in $(HEADROOM_CASES); do \
	  set -- $$case; corner=$$1; at=$${2:+--at $$2}; name=$$corner$${2:+_vdd_$${2#vdd=}}; \
	  echo "headroom: $$name"; \
	  signoff sim signoff/tolrailbuffer.toml headroom --schematic --corner $$corner $$at > /dev/null || exit 1; \
	  grep -E '^[a-z0-9_]+ = ' $(HEADROOM_DIR)/$$name/run.log > $(HEADROOM_RUN)/headroom-$$name.txt || exit 1; \
	  echo "headroom: wrote $(HEADROOM_RUN)/headroom-$$name.txt"; \
	done

# records outside CI, each written to RECORD_RUN
RECORD_RUN ?= runs/2026-12-25-schematic-records
CROSSING_BENCHES := block_bias block_inpairs block_summing block_classab openloop loop follower_dc step startup
SUPPLY_CROSSINGS := "ss_cold --at temp=70" "ss_cold --at vdd=1.32" "ff_hot --at vdd=1.14" "ff_hot --at vdd=1.14 --at temp=0"
PASSIVE_CROSSINGS := ff_wcs ss_bcs sf_cold fs_cold
NQS_DIR := /tmp/tolrailbuffer-nqs
MISMATCH_DIR := /tmp/tolrailbuffer-mismatch

# run the block benches and the row benches at the crossings of supply, temperature, process and passives
crossings: netlist layout
	@mkdir -p $(RECORD_RUN)
	@for case in $(SUPPLY_CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== signoff sim signoff/tolrailbuffer.toml $$bench --corner $$case"; \
	  signoff sim signoff/tolrailbuffer.toml $$bench --corner $$case 2>&1 || echo "crossings: $$bench failed to run"; \
	done; done > $(RECORD_RUN)/crossings.txt
	@for corner in $(PASSIVE_CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== signoff sim records/tolrailbuffer-crossings.toml $$bench --corner $$corner"; \
	  signoff sim records/tolrailbuffer-crossings.toml $$bench --corner $$corner 2>&1 || echo "crossings: $$bench failed to run"; \
	done; done >> $(RECORD_RUN)/crossings.txt
	@echo "crossings: wrote $(RECORD_RUN)/crossings.txt"

# run the loop bench with non-quasi-static input pairs beside the quasi-static one
nqs: netlist
	@mkdir -p $(RECORD_RUN)
	$(PYTHON) records/nqs.py $(NQS_DIR) build/xschem
	@for corner in $(CORNERS); do \
	  echo "== quasi-static, $$corner"; signoff sim signoff/tolrailbuffer.toml loop --corner $$corner 2>&1 || exit 1; \
	  echo "== non-quasi-static pairs, $$corner"; signoff sim records/tolrailbuffer-nqs.toml loop --corner $$corner 2>&1 || exit 1; \
	done > $(RECORD_RUN)/nqs.txt
	@echo "nqs: wrote $(RECORD_RUN)/nqs.txt"

# run offset_mc at 30 samples with mismatch in one block at a time
mismatch: netlist
	@mkdir -p $(RECORD_RUN)
	@for block in bias inpairs summing classab; do \
	  echo "== mismatch in $$block only"; \
	  $(PYTHON) records/mismatch.py $(MISMATCH_DIR) build/xschem $$block || exit 1; \
	  signoff sim records/tolrailbuffer-mismatch.toml offset_mc --corner tt --samples 30 2>&1 || exit 1; \
	done > $(RECORD_RUN)/mismatch.txt
	@echo "mismatch: wrote $(RECORD_RUN)/mismatch.txt"

# sleep and wake at the three corners on the extracted blocks, each case's figures kept
POWER_DOWN_RUN ?= runs/2026-12-25-power-down

power-down: netlist layout
	@mkdir -p $(POWER_DOWN_RUN)
	@for corner in $(CORNERS); do \
	  echo "power-down: sleep and wake at $$corner"; \
	  signoff sim -j 2 signoff/tolrailbuffer.toml sleep wake --corner $$corner --out build/power-down/$$corner > $(POWER_DOWN_RUN)/sim-$$corner.txt 2>&1 \
	    || { cat $(POWER_DOWN_RUN)/sim-$$corner.txt; exit 1; }; \
	  cp build/power-down/$$corner/spec/table.md $(POWER_DOWN_RUN)/table-$$corner.md; \
	  { grep -h "out held" build/power-down/$$corner/spec/sleep/$$corner/run.log; \
	    sed "s|^.*/$$corner/||" build/power-down/$$corner/spec/wake/$$corner/post.log; } > $(POWER_DOWN_RUN)/cases-$$corner.txt; \
	done
	@echo "power-down: wrote $(POWER_DOWN_RUN)"

# offset sigma at 100 mismatch samples, on the schematic and on the extracted blocks, at tt
SIGMA_RUN ?= runs/2026-12-25-sigma

sigma: netlist layout
	@mkdir -p $(SIGMA_RUN)
	@for view in schematic extracted; do \
	  flag=; [ $$view = schematic ] && flag=--schematic; \
	  echo "sigma: offset_mc, 100 samples, $$view"; \
	  signoff sim -j 2 signoff/tolrailbuffer.toml offset_mc --corner tt --samples 100 $$flag --out build/sigma/$$view > $(SIGMA_RUN)/offset_mc-$$view.txt 2>&1 \
	    || { cat $(SIGMA_RUN)/offset_mc-$$view.txt; exit 1; }; \
	  cp build/sigma/$$view/spec/table.md $(SIGMA_RUN)/offset_mc-$$view.md; \
	  cp build/sigma/$$view/spec/values.csv $(SIGMA_RUN)/offset_mc-$$view.csv; \
	done
	@echo "sigma: wrote $(SIGMA_RUN)"

# datasheet plots from the extracted blocks at the three corners; the printed figures go to PLOTS_RUN
PLOTS_RUN ?= runs/2026-12-25-datasheet-plots
PLOTS_DIR := build/plots
PLOTS_CORNERS := tt ss_cold ff_hot
PLOTS_SIM := build/signoff/tolrailbuffer.sim.follower_dc+loop+step/spec
THD_SIM := build/signoff/tolrailbuffer.sim.thd/spec

# copy each corner's run folders out, because the next signoff sim empties them;
# -j 2 keeps two simulations at a time on the shared machine
plots: netlist layout
	@rm -rf $(PLOTS_DIR); mkdir -p $(PLOTS_DIR) $(PLOTS_RUN)
	@for corner in $(PLOTS_CORNERS); do \
	  echo "plots: follower_dc loop step at $$corner"; \
	  signoff sim -j 2 signoff/tolrailbuffer.toml follower_dc loop step --corner $$corner > $(PLOTS_RUN)/sim-$$corner.txt 2>&1 \
	    || { cat $(PLOTS_RUN)/sim-$$corner.txt; exit 1; }; \
	  cp $(PLOTS_SIM)/values.csv $(PLOTS_RUN)/values-$$corner.csv; \
	  cp -r $(PLOTS_SIM)/follower_dc $(PLOTS_SIM)/loop $(PLOTS_SIM)/step $(PLOTS_DIR)/; \
	done
	@echo "plots: thd at tt, 1.14 V"
	@signoff sim -j 2 signoff/tolrailbuffer.toml thd --corner tt --at vdd=1.14 > $(PLOTS_RUN)/sim-thd-tt-1.14.txt 2>&1 \
	  || { cat $(PLOTS_RUN)/sim-thd-tt-1.14.txt; exit 1; }
	@cp $(THD_SIM)/values.csv $(PLOTS_RUN)/values-thd-tt-1.14.csv
	@cp -r $(THD_SIM)/thd $(PLOTS_DIR)/
	@for corner in $(PLOTS_CORNERS); do grep -h "^input \|^step of " $(PLOTS_DIR)/loop/$$corner/post.log $(PLOTS_DIR)/step/$$corner/post.log \
	  | sed "s/^/$$corner: /"; done > $(PLOTS_RUN)/levels.txt
	@echo "plots: doc/plots.py $(PLOTS_DIR) doc"
	@$(PYTHON) doc/plots.py $(PLOTS_DIR) doc > $(PLOTS_RUN)/plots.txt 2>&1 || { cat $(PLOTS_RUN)/plots.txt; exit 1; }
	@cat $(PLOTS_RUN)/plots.txt

# every row's bench at the three corners in each view: schematic, extracted blocks, fitted model
VIEWS_RUN ?= runs/2026-12-25-views
VIEW_BENCHES := $(BENCHES) model
MODEL_BENCHES := openloop loop follower_dc thd function step slew sleep model
CORNERS := tt ss_cold ff_hot

views: netlist layout model
	@mkdir -p $(VIEWS_RUN)
	@for corner in $(CORNERS); do \
	  echo "views: schematic at $$corner"; \
	  signoff sim signoff/tolrailbuffer.toml $(VIEW_BENCHES) --schematic --corner $$corner > $(VIEWS_RUN)/schematic-$$corner.txt 2>&1 \
	    || echo "views: schematic at $$corner: signoff sim exited non-zero (a binding row missed or a bench failed, see its log)"; \
	  cp "$$(ls -td build/signoff/tolrailbuffer.sim.*/spec | head -n 1)/table.md" $(VIEWS_RUN)/schematic-$$corner.md; \
	  echo "views: extracted at $$corner"; \
	  signoff sim signoff/tolrailbuffer.toml $(VIEW_BENCHES) --corner $$corner > $(VIEWS_RUN)/extracted-$$corner.txt 2>&1 \
	    || echo "views: extracted at $$corner: signoff sim exited non-zero (a binding row missed or a bench failed, see its log)"; \
	  cp "$$(ls -td build/signoff/tolrailbuffer.sim.*/spec | head -n 1)/table.md" $(VIEWS_RUN)/extracted-$$corner.md; \
	  echo "views: model at $$corner"; \
	  signoff sim records/tolrailbuffer-model.toml $(MODEL_BENCHES) --corner $$corner > $(VIEWS_RUN)/model-$$corner.txt 2>&1 \
	    || echo "views: model at $$corner: signoff sim exited non-zero (a binding row missed or a bench failed, see its log)"; \
	  cp "$$(ls -td build/signoff/tolrailbuffer-model.sim.*/spec | head -n 1)/table.md" $(VIEWS_RUN)/model-$$corner.md; \
	done
	@echo "views: wrote $(VIEWS_RUN)"

# long records on the model: 0.1 mV linearity grid and a 64-period 1 kHz spectrum at each corner,
# and the 10 kHz THD of the model beside the transistors' at ss_cold and ff_hot
MODEL_RUN ?= runs/2026-12-25-model-records

model-records: netlist layout model
	@mkdir -p $(MODEL_RUN)
	@for corner in $(CORNERS); do \
	  echo "== signoff sim records/tolrailbuffer-model.toml linearity --corner $$corner"; \
	  signoff sim records/tolrailbuffer-model.toml linearity --corner $$corner 2>&1 || echo "model-records: linearity: signoff sim exited non-zero"; \
	  echo "== signoff sim records/tolrailbuffer-model.toml thd_1k --corner $$corner --at vdd=1.14"; \
	  signoff sim records/tolrailbuffer-model.toml thd_1k --corner $$corner --at vdd=1.14 2>&1 || echo "model-records: thd_1k: signoff sim exited non-zero"; \
	done > $(MODEL_RUN)/model-records.txt
	@for corner in ss_cold ff_hot; do \
	  echo "== model: signoff sim records/tolrailbuffer-model.toml thd --corner $$corner"; \
	  signoff sim records/tolrailbuffer-model.toml thd --corner $$corner 2>&1 || echo "model-records: model thd: signoff sim exited non-zero"; \
	  echo "== transistors: signoff sim signoff/tolrailbuffer.toml thd --corner $$corner"; \
	  signoff sim signoff/tolrailbuffer.toml thd --corner $$corner 2>&1 || echo "model-records: transistor thd: signoff sim exited non-zero"; \
	done > $(MODEL_RUN)/thd-beside.txt
	@echo "model-records: wrote $(MODEL_RUN)"

# characteristics for driving a SAR ADC at the three corners, outside CI: track time, settling, supply rejection,
# output noise and small steps into larger loads; every figure and post log goes to ADC_RUN, the curves to doc/
ADC_RUN ?= runs/2026-12-25-adc-driver
ADC_DIR := build/adc-driver
ADC_BENCHES := track settle psrr noise_out
ADC_LOADS := 10p,20p,30p

# copy each run's post logs out as BENCH-CONDITION.txt; -j 2 keeps two simulations at a time on the shared machine
adc-driver: netlist layout
	@rm -rf $(ADC_DIR); mkdir -p $(ADC_DIR) $(ADC_RUN)
	@for corner in $(CORNERS); do \
	  echo "adc-driver: $(ADC_BENCHES) at $$corner"; \
	  signoff sim -j 2 signoff/tolrailbuffer.toml $(ADC_BENCHES) --corner $$corner --out $(ADC_DIR)/$$corner > $(ADC_RUN)/sim-$$corner.txt 2>&1 \
	    || { cat $(ADC_RUN)/sim-$$corner.txt; exit 1; }; \
	  echo "adc-driver: step_load at $$corner into $(ADC_LOADS)"; \
	  signoff sim -j 2 signoff/tolrailbuffer.toml step_load --corner $$corner --at cl=$(ADC_LOADS) --out $(ADC_DIR)/load-$$corner > $(ADC_RUN)/sim-step_load-$$corner.txt 2>&1 \
	    || { cat $(ADC_RUN)/sim-step_load-$$corner.txt; exit 1; }; \
	done
	@echo "adc-driver: settle at tt with reltol 1e-7 and a 0.5 ns step, for the floor"
	@sed -e 's|^\.include \.\./spice/|.include ../../spice/|' -e 's|reltol=1e-6|reltol=1e-7|' -e 's|^tran 0\.5n 35u 0 1n|tran 0.5n 35u 0 0.5n|' \
	  benches/settle.sp > $(ADC_DIR)/settle_fine.sp
	@grep -q 'reltol=1e-7' $(ADC_DIR)/settle_fine.sp && grep -q '^tran 0.5n 35u 0 0.5n' $(ADC_DIR)/settle_fine.sp \
	  || { echo "adc-driver: benches/settle.sp no longer holds the lines that the floor run tightens"; exit 1; }
	@signoff sim -j 2 records/tolrailbuffer-floor.toml settle_fine --corner tt --out $(ADC_DIR)/floor > $(ADC_RUN)/sim-floor-tt.txt 2>&1 \
	  || { cat $(ADC_RUN)/sim-floor-tt.txt; exit 1; }
	@for log in $(ADC_DIR)/*/spec/*/*/post.log; do \
	  bench=$$(basename $$(dirname $$(dirname $$log))); condition=$$(basename $$(dirname $$log)); \
	  cp $$log $(ADC_RUN)/$$bench-$$condition.txt; \
	done
	@grep -H "^ron_" $(ADC_DIR)/*/spec/track/*/run.log | sed "s|^$(ADC_DIR)/.*/spec/track/\(.*\)/run.log:|\1: |" > $(ADC_RUN)/switch.txt
	@echo "adc-driver: doc/adc_plots.py $(ADC_DIR) doc"
	@$(PYTHON) doc/adc_plots.py $(ADC_DIR) doc > $(ADC_RUN)/plots.txt 2>&1 || { cat $(ADC_RUN)/plots.txt; exit 1; }
	@cat $(ADC_RUN)/plots.txt
	@echo "adc-driver: wrote $(ADC_RUN)"

clean:
	rm -rf build

# records of the chopped variant outside CI: the measurement floor, chop at 20 and 200 kHz, the clock
# started and stopped, the crossings on the chopped benches and the headroom against the built stack;
# the three parts take separate folders, so `make -j 3 chop-records` runs them side by side
CHOP_RUN ?= runs/2026-12-25-chop-records
CHOP_DIR := build/chop-records
CHOP_CROSSING_BENCHES := chop chop_loop
CHOP_RECORDS := chop_held chop_startstop chop_reltol4 chop_fine chop_planted chop_20k chop_200k

chop-records: chop-floor chop-crossings chop-headroom
	@echo "chop-records: wrote $(CHOP_RUN)"

chop-floor: netlist layout
	@rm -rf $(CHOP_DIR)/decks; mkdir -p $(CHOP_DIR)/decks/spice $(CHOP_RUN)
	@sed -e 's|^\.include \.\./spice/|.include ../../../spice/|' -e 's|reltol=1e-5|reltol=1e-4|' benches/chop.sp > $(CHOP_DIR)/decks/chop_reltol4.sp
	@sed -e 's|^\.include \.\./spice/|.include ../../../spice/|' -e 's|reltol=1e-5|reltol=1e-6|' -e 's|^  tran 50n 21u|  tran 10n 21u|' benches/chop.sp > $(CHOP_DIR)/decks/chop_fine.sp
	@sed -e 's|^\.include \.\./spice/|.include spice/|' benches/chop.sp > $(CHOP_DIR)/decks/chop_planted.sp
	@sed -e 's|^\.include \.\./spice/|.include ../../../spice/|' -e 's|period=10u|period=50u|' -e 's| 0\.5u 1n 1n | 5u 1n 1n |' -e 's|^  tran 50n 21u|  tran 100n 106u|' benches/chop.sp > $(CHOP_DIR)/decks/chop_20k.sp
	@sed -e 's|^\.include \.\./spice/|.include ../../../spice/|' -e 's|period=10u|period=5u|' -e 's|^  tran 50n 21u|  tran 20n 11u|' benches/chop.sp > $(CHOP_DIR)/decks/chop_200k.sp
	@cp spice/tolrailbuffer_chop.spice spice/rropamp_chop.spice $(CHOP_DIR)/decks/spice/
	@sed -e 's|^xpairs ga gb |xpairs gplant gb |' -e 's|^\.ends core_chop|* deliberate 1 mV offset between the input chopper and the pairs, for the floor record\nvplant gplant ga dc 1m\n.ends core_chop|' \
	  spice/core_chop.spice > $(CHOP_DIR)/decks/spice/core_chop.spice
	@grep -q 'reltol=1e-4' $(CHOP_DIR)/decks/chop_reltol4.sp && grep -q '^  tran 10n 21u' $(CHOP_DIR)/decks/chop_fine.sp \
	  && grep -q '^vplant' $(CHOP_DIR)/decks/spice/core_chop.spice && grep -q ' 5u 1n 1n ' $(CHOP_DIR)/decks/chop_20k.sp \
	  && grep -q '^  tran 20n 11u' $(CHOP_DIR)/decks/chop_200k.sp \
	  || { echo "chop-floor: benches/chop.sp or spice/core_chop.spice no longer holds the lines that the records change"; exit 1; }
	@echo "chop-floor: $(CHOP_RECORDS) at tt"
	@signoff sim -j 4 records/tolrailbuffer-chop.toml $(CHOP_RECORDS) --corner tt --out $(CHOP_DIR)/floor > $(CHOP_RUN)/floor-tt.txt 2>&1 \
	  || { cat $(CHOP_RUN)/floor-tt.txt; exit 1; }
	@for bench in $(CHOP_RECORDS); do sed "s|^.*/tt/||" $(CHOP_DIR)/floor/spec/$$bench/tt/post.log 2>/dev/null | sed "s/^/$$bench: /"; done > $(CHOP_RUN)/floor-levels.txt
	@echo "chop-floor: wrote $(CHOP_RUN)/floor-tt.txt"

chop-crossings: netlist layout
	@mkdir -p $(CHOP_RUN)
	@for case in $(SUPPLY_CROSSINGS); do \
	  echo "== signoff sim signoff/tolrailbuffer.toml $(CHOP_CROSSING_BENCHES) --corner $$case"; \
	  signoff sim -j 2 signoff/tolrailbuffer.toml $(CHOP_CROSSING_BENCHES) --corner $$case --out $(CHOP_DIR)/crossing 2>&1 || echo "chop-crossings: failed to run"; \
	done > $(CHOP_RUN)/crossings.txt
	@for corner in $(PASSIVE_CROSSINGS); do \
	  echo "== signoff sim records/tolrailbuffer-crossings.toml $(CHOP_CROSSING_BENCHES) --corner $$corner"; \
	  signoff sim -j 2 records/tolrailbuffer-crossings.toml $(CHOP_CROSSING_BENCHES) --corner $$corner --out $(CHOP_DIR)/crossing 2>&1 || echo "chop-crossings: failed to run"; \
	done >> $(CHOP_RUN)/crossings.txt
	@echo "chop-crossings: wrote $(CHOP_RUN)/crossings.txt"

chop-headroom: netlist layout
	@mkdir -p $(CHOP_RUN); rm -f $(CHOP_RUN)/headroom.txt
	@for case in $(HEADROOM_CASES); do \
	  set -- $$case; corner=$$1; at=$${2:+--at $$2}; name=$$corner$${2:+_vdd_$${2#vdd=}}; \
	  temp=$$(case $$corner in ss_cold) echo 0;; ff_hot) echo 70;; esac); \
	  for bench in headroom chop_headroom; do \
	    signoff sim signoff/tolrailbuffer.toml $$bench --schematic --corner $$corner $$at --out $(CHOP_DIR)/$$bench > /dev/null || exit 1; \
	    grep -E '^[a-z0-9_]+ = ' $(CHOP_DIR)/$$bench/spec/$$bench/$$name/run.log > $(CHOP_RUN)/$$bench-$$name.txt || exit 1; \
	  done; \
	  echo "== $$name, $$temp C" >> $(CHOP_RUN)/headroom.txt; \
	  $(PYTHON) -m measure.headroom $(CHOP_RUN)/headroom-$$name.txt $(CHOP_RUN)/chop_headroom-$$name.txt --temp $$temp >> $(CHOP_RUN)/headroom.txt || exit 1; \
	done
	@echo "chop-headroom: wrote $(CHOP_RUN)/headroom.txt"

CONFIG := signoff/kouri-track.toml
BENCHES := gmlin cmfb biasop capbank drv tune select hd3 stable main power startup noise model iip3 twotone logic flow
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all rtl layout model typical crossings crossings-stable plates twotone plots test unit signoff clean

all: typical

rtl: build/rtl/tune_ctrl.vvp

build/rtl/tune_ctrl.vvp: rtl/tune_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# every drawn block has one script of its own name, which writes build/layout/NAME.gds
DRAWN := biquad driver coupling bias kouri_track
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p $(dir $@)
	$(MAGIC) $< > build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; exit 1)
	test -s $@

build/layout/biquad.gds: layout/gm_cell.tcl layout/gm_in.tcl layout/cmfb.tcl layout/cap_bank.tcl
build/layout/kouri_track.gds: build/layout/biquad.gds build/layout/bias.gds build/layout/driver.gds build/layout/coupling.gds

model: build/model/kouri_track.osdi

build/model/kouri_track.osdi: model/kouri_track.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# every bench once at the typical corner, with the table in build/signoff/*.sim.*/spec/table.md
typical: rtl layout model
	signoff sim $(CONFIG) $(BENCHES) --corner typical --samples 0

# the shortest bench of each block at the crossings of the ranges, outside CI
crossings: rtl layout
	signoff sim benches/crossings.toml gmlin cmfb startup select hd3 tune --corner fast_hot_low,fast_cold_highpass,slow_hot_lowpass

# the stability rows at two crossings, 40 samples each, outside CI
crossings-stable: rtl layout
	signoff sim benches/crossings.toml stable --corner fast_hot_low,fast_cold_highpass

# the off plate levels of the bank under a -10 dBm tone pair at slow_cold, outside CI
plates: rtl layout
	signoff sim benches/plates.toml plates --corner slow_cold --samples 0

# the model's and the transistors' two-tone at every corner, as sign-off runs it
twotone: layout model
	signoff sim $(CONFIG) twotone --corner typical,slow_hot,fast_cold,slow_cold --samples 0 -j 4

# the datasheet's plots from the last sign-off run and the layout picture, outside CI
plots: layout
	tclsh scripts/plots.tcl build/signoff/kouri-track/spec
	klayout -zz -r scripts/layout_png.py

test: unit signoff

unit:
	tclsh tests/all.tcl

# both configurations side by side; each prints its own verdict
signoff: rtl layout model
	@status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/$$name.log 2>&1; echo $$? > build/$$name.status ) & \
	done; \
	wait; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		cat build/$$name.log; \
		[ "$$(cat build/$$name.status)" = 0 ] || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

# place and route of tune_ctrl into build/flow
.PHONY: flow
flow:
	tclsh flow/flow.tcl

# Gm against differential input for pair over triode ratios from 1 to 3 at typical, outside CI
.PHONY: gmratio
gmratio:
	signoff sim benches/gmratio.toml gmratio --corner typical --samples 0 --out build/gmratio
	tclsh scripts/plots.tcl -gmratio build/gmratio/spec/gmratio/typical/gm_ratio.txt

# the gain plan's candidates against today's schematic and its plot, outside CI
.PHONY: gainplan
gainplan: model
	signoff sim benches/gainplan.toml gainplan_noise gainplan_model --corner slow_hot,fast_cold --schematic --samples 0 -j 2 --out build/gainplan/study
	signoff sim benches/gainplan.toml gainplan_headroom --corner slow_cold,typical --schematic --samples 0 -j 2 --out build/gainplan/headroom
	tclsh scripts/gain_plan.tcl build/gainplan/study/spec/*/*/command.log

CONFIG := signoff/kouri-track.toml
BENCHES := gmlin cmfb biasop capbank drv tune select hd3 stable main power startup noise

.PHONY: all rtl typical crossings test unit signoff clean

all: typical

rtl: build/rtl/tune_ctrl.vvp

build/rtl/tune_ctrl.vvp: rtl/tune_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# every bench once at the typical corner, with the table in build/signoff/*.sim.*/spec/table.md
typical: rtl
	signoff sim $(CONFIG) $(BENCHES) --corner typical --samples 0

# the shortest bench of each block at the crossings of the ranges, outside CI
crossings: rtl
	signoff sim benches/crossings.toml gmlin cmfb startup select hd3 tune --corner fast_hot_low,fast_cold_highpass,slow_hot_lowpass

test: unit signoff

unit:
	tclsh tests/all.tcl

signoff: rtl
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# pan-vernier build

COSIM_RTL := rtl/lap_counter.sv rtl/decoder.sv rtl/tdc_logic.sv rtl/tdc_cosim.sv
COSIM := build/cosim
PYTHON_EXE ?= python3
PYTEST ?= python3 -m pytest -v -s

.PHONY: all cosim lint test test-python test-logic test-cosim signoff convert errors clean layout plot plots crossed rings-compare flow

all: cosim layout

cosim: $(COSIM)/tdc_cosim.so

# Build the d_cosim library
# vlnggen names its output after a .v source and finds none among .sv files,
# so it writes .so and _obj_dir, and ngspice exits 0 even when it fails. The
# ports of the generated inputs.h and outputs.h are checked because d_cosim
# takes its vector bits in that order.
$(COSIM)/tdc_cosim.so: $(wildcard rtl/*.sv) Makefile
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	cd $(COSIM) && ngspice vlnggen -- --top-module tdc_cosim -Wall \
		$(addprefix $(CURDIR)/,$(COSIM_RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	@test -f $(COSIM)/.so || (cat $(COSIM)/vlnggen.log; echo "vlnggen built no library"; false)
	@printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(,in3,24,0)' \
		'VL_DATA(,in2,25,0)' 'VL_DATA(,in1,25,0)' 'VL_DATA(,in0,25,0)' \
		| cmp -s - $(COSIM)/_obj_dir/inputs.h \
		|| (echo "unexpected d_cosim input ports:"; cat $(COSIM)/_obj_dir/inputs.h; false)
	@printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(,out,21,0)' \
		| cmp -s - $(COSIM)/_obj_dir/outputs.h \
		|| (echo "unexpected d_cosim output ports:"; cat $(COSIM)/_obj_dir/outputs.h; false)
	mv $(COSIM)/.so $@

lint:
	verilator --lint-only -Wall --top-module tdc_cosim $(COSIM_RTL)

# Run the project's tests, then sign off every configuration
test: test-python signoff

test-python: cosim
	$(PYTEST) tests

signoff: cosim layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; \
		signoff run -j 4 $$config || exit 1; \
	done

# Convert the twelve intervals once at typical
convert: cosim layout
	python3 benches/convert_job.py tt

test-logic:
	$(PYTEST) tests/test_decoder.py tests/test_logic_bench.py

test-cosim: cosim
	$(PYTEST) tests/test_cosim.py

clean:
	rm -rf $(COSIM)

# Run the bad-input cases once at typical
errors: cosim layout
	signoff sim signoff/tdc.toml errors --corner tt

# Draw the ring pair
layout: build/layout/gro_pair.gds build/lvs/gro_pair.spice

build/layout/gro_pair.gds: layout/gro_pair.py spice/gro_pair.spice
	$(PYTHON_EXE) layout/gro_pair.py $@

# Drop the wire estimates for LVS, where the extraction supplies the wiring
build/lvs/gro_pair.spice: spice/gro_pair.spice
	mkdir -p build/lvs
	sed '/^Cw/d' $< > $@

# Picture of the drawn pair for the README
plot: build/layout/gro_pair.gds
	$(PYTHON_EXE) layout/plot.py build/layout/gro_pair.gds doc/gro_pair_layout.png

# Place and route the logic once, outside CI
flow:
	signoff sim sweeps/flow.toml flow --corner tt --out build/flow-run

# Datasheet plots from the last sign-off run of the converter
plots:
	python3 doc/plots.py build/signoff/tdc/spec doc/plots

# Run the shortest bench of each block at the crossed corners, and the whole converter at the
# crossing where the rings are slowest against the gate driver (ff, 1.62 V, 125 C)
CROSSED := ss_hot,ss_cold_hv,ff_hot_lv,ff_cold_hv,ss_rc_low,ff_rc_high,sf,fs
crossed: cosim layout
	signoff sim sweeps/crossed.toml saff edge driver rings slip startup --corner $(CROSSED) \
		--samples 0 -j 4 --out build/crossed
	signoff sim sweeps/crossed.toml convert --corner ff_hot_lv --samples 0 --out build/crossed-convert

# Compare the light ring bench with the full matrix at typical and at the fast, hot corner
rings-compare: layout
	signoff sim signoff/tdc.toml rings rings_matrix --corner tt,ff_hot --at temp=27,125 \
		--samples 0 -j 4 --out build/rings-compare

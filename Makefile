PYTHON ?= python3

.PHONY: all logic gmid layout pictures flow flow-picture crossings dip test signoff check clean

# the long runs come in groups (trim 9, steady 9, startup and slow ramp 3 each) of 4 to 9
# CPU minutes each; 12 jobs keep 8 cores busy while a group drains
JOBS ?= 12

all: logic gmid layout

# LOGIC
build/ldo_trim.vvp: rtl/ldo_trim.sv rtl/ldo_trim_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

logic: build/ldo_trim.vvp

# GM/ID TABLES
gmid: build/gmid/.done

build/gmid/.done: tools/gmid.py
	$(PYTHON) tools/gmid.py build --out build/gmid
	touch $@

# LAYOUT
# GDS of the drawn blocks, then for the whole-regulator benches each block's extraction with its parallel fingers joined
DRAWN = ldo_pass ldo_ea ldo_gd ldo_div

layout:
	$(PYTHON) layout/ldo_layout.py $(DRAWN)
	for cell in $(DRAWN); do \
	    signoff extract signoff/$$cell.toml $$cell --to build/layout/magic && \
	    $(PYTHON) layout/merge.py build/layout/magic/$$cell.spice build/layout/$$cell.spice $$cell ip/$$cell.sp || exit 1; \
	done

# pictures in doc/, rendered by KLayout
pictures: layout
	$${PYTHON_EXE:-/opt/eda/bin/python3} layout/render.py $(DRAWN)

# TRIM LOGIC THROUGH THE STOCK FLOW
# the stock OpenROAD flow under build/flow, then its own timing and violation count
FLOW_GDS = build/flow/results/ihp-sg13g2/ldo_trim/base/6_final.gds

flow:
	$(PYTHON) flow/flow.py

$(FLOW_GDS):
	$(PYTHON) flow/flow.py

# doc/flow_ldo_trim.png is generated from the flow's final GDS, rendered by KLayout
flow-picture: $(FLOW_GDS)
	$${PYTHON_EXE:-/opt/eda/bin/python3} flow/picture.py

# RUNS OUTSIDE CI
# each block's shortest bench at the crossings of supply, temperature and passive corners
CROSSINGS = fast_low,slow_high_hot,ss_bcs,ff_wcs

crossings: logic
	signoff sim sweeps/crossings.toml core_ac loadstep steady pump comparator trim bias vdet \
	    --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

# a supply dip to 1.05 V in the MSB's settling at the slow corner
dip: logic
	signoff sim sweeps/dip_slow.toml dip_slow --corner slow --out build/dip

# DIVIDER NETLIST
ip/ldo_div.sp: tools/gen_div.py
	$(PYTHON) tools/gen_div.py $@

test: all
	$(PYTHON) -m unittest discover -s tests -v

# SIGN-OFF
# every configuration in signoff/, each to its own verdict
signoff: all
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

check: test signoff

clean:
	rm -rf build

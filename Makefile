PYTHON ?= python3

.PHONY: all logic gmid test signoff check clean

# startup runs come in a group of 12, slow-ramp runs in 3 and steady runs in 9, all of
# 8 to 12 minutes; 12 jobs keep 8 cores busy while a group drains
JOBS ?= 12

all: logic gmid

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

PYTHON ?= python3
CORNER ?= tt
ADDR ?= 0x7F
DATA ?= 0xA5
CORNERS := tt ss sf ff fs
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := spice/controller.spice spice/sram128x8.spice spice/sram128x8_metered.spice benches/macro.sp benches/pattern.sp benches/write.sp

export TMPDIR ?= /tmp

.PHONY: all rtl logic fit fits size mismatch netlist views read test signoff check check-corner crossings layout wire_loads layout_png vmin margin datasheet power flow

all: rtl fits size layout wire_loads netlist

# controller from its RTL
rtl:
	TERM=xterm yosys -q -c scripts/synth.tcl
	$(PYTHON) scripts/gates_to_spice.py build/rtl/controller.json -o build/rtl/controller.spice

# cocotb bench of the controller's kit-cell netlist in Icarus
logic: rtl
	$(PYTHON) logic/run.py --work build/logic/bench

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "CORNER=$(CORNER) is not one of: $(CORNERS)" >&2; exit 2;; esac

# alpha-power fits and the sizing table
fit: check-corner
	mkdir -p build/fit/$(CORNER)
	$(PYTHON) -m model.fit --corner $(CORNER) --work build/fit/$(CORNER)

fits:
	$(foreach corner,$(CORNERS),$(MAKE) --no-print-directory fit CORNER=$(corner) &&) true

size:
	$(PYTHON) -m model.size

# sigma Vt of the matched devices against the formula of the sizing table
mismatch:
	mkdir -p build/mismatch
	$(PYTHON) -m model.mismatch --work build/mismatch

# the drawn column
include layout/Makefile

# picture of the drawn column for the README, with KLayout's Python
layout_png: layout
	$${PYTHON_EXE:-python3} scripts/layout_png.py build/layout/column.gds --output doc/column_layout.png --height 1200
	$${PYTHON_EXE:-python3} scripts/layout_png.py build/layout/column.gds --output doc/bitcell_layout.png --height 700 \
		--window -0.5 -0.4 2.9 6.9

# wire loads per cell pitch from the extracted column
EXTRACT := signoff extract signoff/column.toml column --out build/wire_loads/extract

wire_loads: layout
	mkdir -p build/wire_loads
	$(EXTRACT) > build/wire_loads/extract.log
	$(PYTHON) scripts/wire_loads.py build/extracted/column.spice --run "$(EXTRACT)" --tool "$$(signoff --version)" \
		--output build/wire_loads/wire_loads.spice

# whole circuit and its benches
netlist:
	$(PYTHON) scripts/make_sram.py --output build/netlist/sram128x8.spice
	$(PYTHON) scripts/make_sram.py --metered --controller build/rtl/controller.spice --output build/netlist/sram128x8_metered.spice
	$(PYTHON) scripts/make_bench.py macro --output build/netlist/macro.sp
	$(PYTHON) scripts/make_bench.py pattern --output build/netlist/pattern.sp
	$(PYTHON) scripts/make_write_bench.py --controller build/rtl/controller.spice --output build/netlist/write.sp

# copy what was just built over the committed views, which signoff compares; the whole
# circuit is typed again after the wire loads are copied, since it reads them
views: rtl wire_loads
	cp build/wire_loads/wire_loads.spice spice/wire_loads.spice
	$(MAKE) --no-print-directory netlist
	cp build/rtl/controller.spice spice/controller.spice
	cp build/netlist/sram128x8.spice spice/sram128x8.spice
	cp build/netlist/sram128x8_metered.spice spice/sram128x8_metered.spice
	cp build/netlist/macro.sp benches/macro.sp
	cp build/netlist/pattern.sp benches/pattern.sp
	cp build/netlist/write.sp benches/write.sp

read: check-corner layout
	$(PYTHON) scripts/make_bench.py read --address $(ADDR) --data $(DATA) --output build/read/read.sp
	$(PYTHON) scripts/make_sram.py --address $(ADDR) --output build/read/sram128x8.spice
	signoff sim benches/read.toml read --corner $(CORNER) --out build/read/signoff > build/read/signoff.log
	$(PYTHON) scripts/read_result.py build/read/signoff/spec/read/$(CORNER)/run.log --address $(ADDR) --data $(DATA) --corner $(CORNER)

# each block's shortest bench once at the crossings of the supply and temperature ranges
crossings:
	$(PYTHON) scripts/crossings.py --work build/crossings --output doc/crossings.md

# minimum supply of each mismatch sample, about two hours on four cores
vmin: layout
	$(PYTHON) scripts/vmin.py --work build/vmin --output doc/vmin.md --table doc/vmin.csv

# sense and write margins of 20 mismatch samples at ss and sf, -40 and 105 C, 1.62 and 1.52 V
MARGIN_JOBS ?= 8
margin: layout
	$(PYTHON) scripts/margin.py --work build/margin --output doc/margin.md -j $(MARGIN_JOBS)

# datasheet from the last sign-off run; RUN names it, such as the commit and the command
DATASHEET_RUN ?= build/signoff/sram128x8
datasheet: layout
	@test -n "$(RUN)" || { echo "datasheet: set RUN to the words that name the sign-off run" >&2; exit 2; }
	$(PYTHON) scripts/datasheet.py --run $(DATASHEET_RUN) --column-run $(dir $(DATASHEET_RUN))column --name "$(RUN)"

# energy of every supply consumer from the macro bench at tt, into doc/power.md
POWER := signoff sim signoff/sram128x8.toml macro --corner tt --out build/power/run

# signoff sim exits 1 while a row is missed, as average_power is; power.py then reads the run itself
power: layout
	rm -rf build/power/run
	mkdir -p build/power
	$(POWER) > build/power/signoff.log || test $$? -eq 1
	$(PYTHON) scripts/power.py build/power/run/spec/macro/tt --run "$(POWER)" --output doc/power.md

# the controller through the kit's OpenROAD flow, in build/flow
flow: rtl
	$(PYTHON) flow/run.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "pending:"
	@cat signoff/pending

check: all test signoff

TCLSH ?= tclsh
MAGIC ?= magic
PYTHON_EXE ?= python3
CONFIG = signoff/tomquad.toml

.PHONY: stim test qpsk xtalk-cold signoff layout extracted layout-png

# stimulus files, generated and committed
stim:
	$(TCLSH) benches/stim/stimulus.tcl

# measurement and stimulus tests
test:
	$(TCLSH) tests/run.tcl

# QPSK burst on transistors at typical, prints its figures and the sent and decoded symbols
qpsk: extracted
	signoff sim $(CONFIG) qpsk --corner tt
	grep -E '^(sent|decoded):' build/signoff/tomquad.sim.qpsk/spec/qpsk/tt/post.log

# crosstalk after trim at ss_cold over thirteen mismatch samples, outside CI
xtalk-cold: extracted
	signoff sim tests/cases/xtalk_cold.toml trim --corner ss_cold --samples 13

# whole sign-off, as CI runs it
signoff:
	signoff run $(CONFIG)

# sampler array layout, drawn by Magic into build/layout (GDS and .mag cells)
layout:
	mkdir -p build/layout
	# the schematic for LVS: its estimated wire loads are what the extraction replaces
	sed '/^C/d' cells/tomquad_array.sp > build/layout/tomquad_array_lvs.sp
	rm -f build/layout/*.mag build/layout/tomquad_array.gds
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile /dev/null ../../layout/tomquad_array.tcl < /dev/null
	test -s build/layout/tomquad_array.gds

# extracted array with each switch's fingers joined, which signoff simulates in place of Magic's netlist
extracted: layout
	signoff extract layout/extract.toml tomquad_array
	$(TCLSH) layout/merge_fingers.tcl build/extracted/tomquad_array.spice build/layout/tomquad_array.spice

# picture of the array layout for the docs, generated and committed
layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/tomquad_array.gds doc/tomquad_array_layout.png

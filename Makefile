TCLSH ?= tclsh
CONFIG = signoff/tomquad.toml

.PHONY: stim test qpsk signoff

# stimulus files, generated and committed
stim:
	$(TCLSH) benches/stim/stimulus.tcl

# measurement and stimulus tests
test:
	$(TCLSH) tests/run.tcl

# QPSK burst on transistors at typical, prints its figures and the sent and decoded symbols
qpsk:
	signoff sim $(CONFIG) qpsk --corner tt
	grep -E '^(sent|decoded):' build/signoff/tomquad.sim.qpsk/spec/qpsk/tt/post.log

# whole sign-off, as CI runs it
signoff:
	signoff run $(CONFIG)

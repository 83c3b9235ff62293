PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := balun mixer lo_quadrature vga bias
NETLISTS := $(CELLS:%=build/sch/%.spice)
CONFIG := signoff/downconverter.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := ss_cold_lowrc,ff_hot_lowv_lowrc,ff_hot_lowv_highrc,ff_cold_highrc,ss_hot_highv_lowrc

.PHONY: all netlists channel test pytest signoff crossings review-stuck-hold review-weak-hold review-noise-injection clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, which is empty in CI
build/sch/%.spice: xschem/%.sch
	@mkdir -p build/sch "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/sch $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

channel: netlists
	signoff sim $(CONFIG) conversion --corner tt

pytest:
	python3 -m pytest -q

# every configuration runs, and the target fails if any of them failed
signoff: netlists
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: netlists pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Each block's shortest benches at the crossings that the specification's ranges allow, outside CI.
# Both runs go through even when the first has a failing row.
crossings: netlists
	@status=0; \
	signoff sim benches/crossings.toml conversion bandwidth gain_steps quadrature startup test_mode \
	    --corner $(CROSSINGS) --samples 0 --out build/crossings/nominal || status=1; \
	signoff sim benches/crossings.toml quadrature --corner ss_cold_lowrc --out build/crossings/mismatch || status=1; \
	exit $$status

clean:
	rm -rf build

# Design review R8: the startup bench on a copy with one hold stuck on.
# It must print no settle_ns, so signoff sim reports no value and exits non-zero.
review-stuck-hold:
	rm -rf build/review/stuck_hold && mkdir -p build/review/stuck_hold
	git ls-files | tar -cf - -T - | tar -xf - -C build/review/stuck_hold
	cd build/review/stuck_hold && patch -p1 < tests/faults/stuck_hold.patch && $(MAKE) netlists && \
	    signoff sim $(CONFIG) startup --corner tt

# Design review R12: a 20 MHz tone into the balun's bias filter, read at the I output with the LO held
# static and with it switching. It prints how much the switching mixer rejects the tone (rejection_db).
review-noise-injection: netlists
	signoff sim benches/review.toml noise_injection --corner tt --out build/review/noise_injection

# Design review R13: the test-mode bench on a copy whose I- hold is too weak to pull its switch gate
# to the rail. The test_mode_hold row must fail there, so signoff sim exits non-zero.
review-weak-hold:
	rm -rf build/review/weak_hold && mkdir -p build/review/weak_hold
	git ls-files | tar -cf - -T - | tar -xf - -C build/review/weak_hold
	cd build/review/weak_hold && patch -p1 < tests/faults/weak_hold.patch && $(MAKE) netlists && \
	    signoff sim $(CONFIG) test_mode --corner tt --samples 0

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := balun mixer lo_quadrature vga bias
NETLISTS := $(CELLS:%=build/sch/%.spice)
CONFIG := signoff/downconverter.toml

.PHONY: all netlists channel test pytest signoff review-stuck-hold review-weak-hold clean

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

signoff: netlists
	signoff run $(CONFIG)

test: netlists pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# Design review R8: the startup bench on a copy with one hold stuck on.
# It must print no settle_ns, so signoff sim reports no value and exits non-zero.
review-stuck-hold:
	rm -rf build/review/stuck_hold && mkdir -p build/review/stuck_hold
	git ls-files | tar -cf - -T - | tar -xf - -C build/review/stuck_hold
	cd build/review/stuck_hold && patch -p1 < tests/faults/stuck_hold.patch && $(MAKE) netlists && \
	    signoff sim $(CONFIG) startup --corner tt

# Design review R13: the test-mode bench on a copy whose I- hold is too weak to pull its switch gate
# to the rail. The test_mode_hold row must fail there, so signoff sim exits non-zero.
review-weak-hold:
	rm -rf build/review/weak_hold && mkdir -p build/review/weak_hold
	git ls-files | tar -cf - -T - | tar -xf - -C build/review/weak_hold
	cd build/review/weak_hold && patch -p1 < tests/faults/weak_hold.patch && $(MAKE) netlists && \
	    signoff sim $(CONFIG) test_mode --corner tt --samples 0

# Build hoy, draw the read-out's cells and sign them off.

CARGO ?= cargo
HOY := target/release/hoy
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RC_CELLS ?= ota bias tia
RC_TOLERANCE ?= 10

.PHONY: all hoy gen rings rc char size verify signoff test clean

all: signoff

hoy:
	$(CARGO) build --release --locked

gen: hoy
	$(HOY) gen tia --out build/tia

# Every 5 V gate of the drawn cells in a closed tap ring on its supply
rings: gen
	$(PYTHON_EXE) rules/guard_ring.py build/tia/ota.gds
	$(PYTHON_EXE) rules/guard_ring.py build/tia/bias.gds
	$(PYTHON_EXE) rules/guard_ring.py build/tia/tia.gds

# Reduced RC netlists of the drawn cells, for signoff's extracted key
rc: gen
	for cell in $(RC_CELLS); do \
		CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) rules/extract_rc.tcl </dev/null || exit 1; \
		$(PYTHON_EXE) rules/reduce_rc.py $(RC_TOLERANCE) build/extracted_rc/work/$$cell/$$cell.spice \
			build/extracted_rc/$$cell.spice || exit 1; \
	done

char: hoy
	$(HOY) char --dev nfet_g5v0d10v5,pfet_g5v0d10v5,res_high_po,cap_mim_m3_1

# Rewrites designs/tia.toml from the specification and the char tables
size: hoy
	$(HOY) size tia specs/qpc_readout.toml --cpar 2.5p

verify: hoy
	$(HOY) verify tia

signoff: gen
	signoff run signoff/tia.toml

test:
	$(CARGO) test --release --locked --lib --bins --tests --examples

clean:
	rm -rf build target

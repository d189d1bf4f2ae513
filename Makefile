# Build hoy, draw the read-out's cells and sign them off.

CARGO ?= cargo
HOY := target/release/hoy
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all hoy gen rings char size verify signoff test clean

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

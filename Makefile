# Build hoy, draw the read-out's cells and sign them off.

CARGO ?= cargo
HOY := target/release/hoy

.PHONY: all hoy gen char signoff test clean

all: signoff

hoy:
	$(CARGO) build --release --locked

gen: hoy
	$(HOY) gen tia --out build/tia

char: hoy
	$(HOY) char --dev nfet_g5v0d10v5,pfet_g5v0d10v5,res_high_po,cap_mim_m3_1

signoff: gen
	signoff run signoff/tia.toml

test:
	$(CARGO) test --release --locked

clean:
	rm -rf build target

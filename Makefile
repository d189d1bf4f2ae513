# Build hoy, draw the read-out's cells and sign them off.

CARGO ?= cargo
HOY := target/release/hoy

.PHONY: all hoy gen signoff test clean

all: signoff

hoy:
	$(CARGO) build --release --locked

gen: hoy
	$(HOY) gen tia --out build/tia

signoff: gen
	signoff run signoff/tia.toml

test:
	$(CARGO) test --release --locked

clean:
	rm -rf build target

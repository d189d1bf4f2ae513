# Build hoy, draw the read-out's cells and sign them off.

# cargo, its toolchain, the kit and the crates' folder as .ci/run finds them, so that make
# works from a plain shell with an empty HOME
RUSTUP_HOME ?= /root/.rustup
CARGO_HOME ?= $(CURDIR)/build/cargo-home
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export RUSTUP_HOME CARGO_HOME PDK_ROOT PDK
export PATH := $(or $(PATH),/usr/local/bin:/usr/bin:/bin):/root/.cargo/bin
CARGO ?= cargo

HOY := target/release/hoy
PYTHON_EXE ?= /opt/eda/bin/python3
RC_CELLS ?= ota bias tia
RC_TOLERANCE ?= 0
RC_SHORT ?= VDD,VSS
JOBS ?= $(shell nproc)

.PHONY: all hoy gen rings rc rc_repeat compare layout_faults char size verify signoff datasheet test clean

all: signoff

# A fault's copy of the tree has another path, which makes cargo rebuild the crate, so the
# binary is rebuilt only when a source is newer than it.
HOY_SOURCES := $(shell find src -name '*.rs') Cargo.toml Cargo.lock

hoy: $(HOY)

$(HOY): $(HOY_SOURCES)
	$(CARGO) build --release --locked

gen: hoy
	$(HOY) gen tia --out build/tia

# Every 5 V gate of the drawn cells in a closed tap ring on its supply
rings: gen
	$(PYTHON_EXE) rules/guard_ring.py build/tia/ota.gds
	$(PYTHON_EXE) rules/guard_ring.py build/tia/bias.gds
	$(PYTHON_EXE) rules/guard_ring.py build/tia/tia.gds

# each cell's extraction in $(1) reduced into $(2)
reduce = for cell in $(RC_CELLS); do \
	$(PYTHON_EXE) rules/reduce_rc.py --short $(RC_SHORT) $(RC_TOLERANCE) $(1)/$$cell.spice $(2)/$$cell.spice || exit 1; \
	done

# Reduced RC netlists of the drawn cells, which sign-off simulates: signoff's own RC
# extraction with the supplies' wire resistance shorted and bare nodes eliminated
rc: gen
	signoff run signoff/tia_pex.toml --only pex --out build/rc/pex
	mkdir -p build/extracted_rc
	$(call reduce,build/rc/pex/netlists,build/extracted_rc)

# A second extraction of the same layout, reduced and compared byte for byte. signoff's
# extraction itself differs now and then from run to run (doc/run_time.md), so this is a study
# and not part of CI.
rc_repeat: rc
	signoff run signoff/tia_pex.toml --only pex --out build/rc/pex_again
	mkdir -p build/rc/reduced_again
	$(call reduce,build/rc/pex_again/netlists,build/rc/reduced_again)
	for cell in $(RC_CELLS); do cmp build/extracted_rc/$$cell.spice build/rc/reduced_again/$$cell.spice || exit 1; done
	@echo "rc_repeat: a second extraction of $(RC_CELLS) reduces to the same text"

# Each row's worst point of the last sign-off again on signoff's own extraction
compare:
	$(PYTHON_EXE) rules/compare_rc.py --jobs $(JOBS) --nets tia:IN,OUT,FB,xota_x,xota_xc,xota_n1,xota_n1c,xota_tail \
		signoff/tia.toml signoff/rc_bounds.toml build/rc/pex/netlists

# The layout faults that short or open a net, which signoff can't judge on the reduced
# netlists, on signoff's own extraction of the faulted layout: rf_short at its row's worst
# point, mim_open at every point of the phase margin row
layout_faults: hoy
	$(PYTHON_EXE) rules/layout_fault.py --jobs $(JOBS) rf_short tests/faults/rf_short.patch signoff/tia_full.toml \
		tia_ac transimpedance ff 3.0 -40 2.5p
	$(PYTHON_EXE) rules/layout_fault.py --jobs $(JOBS) mim_open tests/faults/mim_open.patch signoff/tia_full.toml \
		tia_loop phase_margin

CHAR_DEVICES := nfet_g5v0d10v5,pfet_g5v0d10v5,res_high_po,cap_mim_m3_1

char: hoy
	$(HOY) char --dev $(CHAR_DEVICES)

# The tables that the sizer's tests read, made when missing. hoy char writes every table only
# once all its runs have passed, so one table of each device stands for them all.
CHAR_TABLES := build/char/nfet_g5v0d10v5/tt_27c.csv build/char/pfet_g5v0d10v5/tt_27c.csv \
	build/char/res_high_po.csv build/char/cap_mim_m3_1.csv

$(CHAR_TABLES) &: | $(HOY)
	$(HOY) char --dev $(CHAR_DEVICES)

# Rewrites designs/tia.toml from the specification and the char tables
size: hoy
	$(HOY) size tia specs/qpc_readout.toml --cpar 2.5p

# The prediction table, then mismatch samples of its benches
MC_SAMPLES ?= 40
MC_SEED ?= 7

verify: hoy
	$(HOY) verify tia --mc $(MC_SAMPLES) --seed $(MC_SEED)

signoff: rc
	signoff run signoff/tia.toml
	signoff run signoff/tia_crossings.toml

# doc/tia_datasheet.md and its plots from the last whole run of signoff/tia.toml, at the tree's
# commit, with the Monte Carlo study of hoy verify tia --mc
datasheet: hoy
	$(HOY) datasheet tia build/signoff/tia

test: | $(CHAR_TABLES)
	$(CARGO) test --release --locked --lib --bins --tests --examples

clean:
	rm -rf build target

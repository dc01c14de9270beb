SAR_LIB := build/sar/sar_cosim.so
SAR_SRC := rtl/sar_cosim.v rtl/sar.sv
VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIG := signoff/popbalun.toml

# The benches' scripts run as python3 under signoff, so the project's environment goes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all startup test logic signoff records records-model clean

all: $(SAR_LIB) $(VENV)/done layout

include layout/layout.mk

# vlnggen works in the current folder and stops beside a stale inputs.h, so
# it runs in an emptied build/sar. It exits with 0 on errors, hence the test.
$(SAR_LIB): $(SAR_SRC)
	rm -rf build/sar
	mkdir -p build/sar
	cd build/sar && ngspice vlnggen $(addprefix ../../,$(SAR_SRC))
	test -f $@

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# MAIN JOB
# whole-circuit start-up at typical: reached code, gain, imbalance, calibration time and power
startup: all
	signoff sim $(CONFIG) startup --corner tt

test: $(VENV)/done
	$(PYTHON) -m pytest -q

# the search's Verilator bench and Icarus reset test, then the stock OpenROAD flow on it
logic: $(VENV)/done
	signoff sim $(CONFIG) logic --corner tt
	signoff sim $(CONFIG) flow --corner tt

signoff: all
	signoff run $(CONFIG)
	signoff run signoff/lna_core.toml

# RECORDS
# crossings, headroom, noise breakdown and the cold mismatch runs, outside CI; writes doc/corners.rst
records: all
	python3 benches/records.py

# noise figure against imbalance over the 64 codes, the search over 1000 mismatch draws and noise figure
# from 0.2 to 2 GHz, all from the noise model; writes doc/model_records.rst
MODEL_CORNERS := tt ss_hot
records-model: all
	mkdir -p build/records
	for corner in $(MODEL_CORNERS); do \
		signoff sim benches/records.toml model_codes -j 1 --corner $$corner --samples 0 --out build/records/codes_$$corner && \
		signoff sim benches/records.toml model_band -j 1 --corner $$corner --samples 0 --out build/records/band_$$corner && \
		signoff sim benches/records.toml model_ratio -j 1 --corner $$corner --samples 30 --out build/records/mismatch_$$corner \
			> build/records/mismatch_$$corner.log 2>&1 || { tail -5 build/records/mismatch_$$corner.log; exit 1; }; \
	done
	python3 benches/model_records.py document $(MODEL_CORNERS)

clean:
	rm -rf build

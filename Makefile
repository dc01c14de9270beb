SAR_LIB := build/sar/sar_cosim.so
SAR_SRC := rtl/sar_cosim.v rtl/sar.sv
VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIG := signoff/popbalun.toml

# The benches' scripts run as python3 under signoff, so the project's environment goes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all startup test logic signoff records records-model plots clean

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

BLOCK_CONFIGS := $(filter-out $(CONFIG) %.limits.toml %.cells.toml,$(wildcard signoff/*.toml))

signoff: all
	signoff run $(CONFIG)
	for config in $(BLOCK_CONFIGS); do signoff run $$config || exit 1; done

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

# PLOTS
# the datasheet's figures, from runs of benches/plots.toml on the extracted core, one bench and corner at a time
PLOT_RUNS := build/check/plots
PLOT_INPUTS := benches/plots.toml signoff/popbalun.cells.toml $(wildcard design/*.spice) $(SAR_SRC) $(wildcard layout/*.tcl)
PLOTS := doc/gain_s11.png doc/noise_figure.png doc/trim_characteristic.png doc/startup.png

plots: $(PLOTS)

$(PLOT_RUNS)/response-%.done: benches/response.py $(wildcard popbalun/*.py) $(PLOT_INPUTS) | all
	python3 -m popbalun.plots response $*
	touch $@

$(PLOT_RUNS)/startup-%.done: benches/startup.sp benches/startup.py $(PLOT_INPUTS) | all
	python3 -m popbalun.plots startup $*
	touch $@

doc/gain_s11.png: benches/plot_gain_s11.py $(PLOT_RUNS)/response-tt.done $(PLOT_RUNS)/response-ss_hot.done
	python3 benches/plot_gain_s11.py $@

doc/noise_figure.png: benches/plot_noise_figure.py $(PLOT_RUNS)/response-tt.done $(PLOT_RUNS)/response-ss_hot.done
	python3 benches/plot_noise_figure.py $@

doc/trim_characteristic.png: benches/plot_trim.py $(PLOT_RUNS)/response-tt.done
	python3 benches/plot_trim.py $@

doc/startup.png: benches/plot_startup.py $(PLOT_RUNS)/startup-tt.done
	python3 benches/plot_startup.py $@

clean:
	rm -rf build

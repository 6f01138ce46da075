# baksif: third-order complex channel filter in class AB switched currents (IHP SG13G2)
#   make         the synthesis table, then the whole filter at typical (tone bench), printed
#   make test    unit tests, then `signoff run` on each configuration (what CI runs)
#   make tables  gm/ID and inverter delay tables from ngspice sweeps (three corners)
#   make budget  the error budget
#   make plot    doc/tone_tt.png from the record of `make filter` (needs matplotlib)
#   make layout    build/gds/cint1.gds from layout/cint1.py; make extracted: its netlist
#   make area    each block's area estimate from its netlist (scripts/area.py)
#   make cmkick  the common mode after a kick, at the three corners (review R2; recorded by hand)
#   make phase   the phase budget's cell bench at the three corners (review R26, R27; by hand)
#   make model   the model bench at typical, nominal (block decks, fits, ibr and snr)
#   make mc      long record: 1000-draw Monte Carlo of the model at each corner (after make test)
#   make spectra long record: 4096-sample spectra of the model at each corner (after make test)

PYTHON ?= python3
RUN ?= schematic, tone bench at tt (make filter)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all synth filter test pytest signoff pending tables budget plot area cmkick phase passband start loop clocks iq offset layout extracted model mc spectra clean

all: synth extracted filter

synth:
	$(PYTHON) -m baksif.synth

# the whole filter on transistors at typical: gain, THD, image rejection, power, settling
filter:
	signoff sim signoff/baksif.toml tone --corner tt

test: pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

signoff: extracted
	@set -e; for c in $(SIGNOFF_CONFIGS); do echo "== signoff run $$c =="; signoff run $$c; done

tables:
	$(PYTHON) scripts/tables.py

budget:
	$(PYTHON) -m baksif.budget

plot:
	$(PYTHON) scripts/plot_tone.py build/signoff/baksif.sim.tone/spec/tone/tt/tone.dat \
		doc/tone_tt.png "$(RUN)"

area:
	$(PYTHON) scripts/area.py

# the output common mode after a kick from unequal states, each corner (design review R2)
cmkick:
	@set -e; for c in tt slow_cold fast_hot; do signoff sim signoff/baksif.toml cmkick --corner $$c; done

# one integrator core's error left at each phase end, each corner (design review R26, R27)
phase:
	@set -e; for c in tt slow_cold fast_hot; do signoff sim signoff/baksif.toml phase --corner $$c; done

# the model bench at typical, nominal draw (prints ibr_db, snr_db and the fitted parameters)
model: extracted
	signoff sim signoff/baksif.toml model --corner tt --samples 0

# long records on the model, from the model bench's runs that `make test` leaves
# (build/signoff/baksif/spec/model); results in build/mc/mc.txt and build/spectra/spectra.txt
mc:
	$(PYTHON) scripts/model_mc.py
spectra:
	$(PYTHON) scripts/model_spectra.py

# single benches at typical, while designing
passband:
	signoff sim signoff/baksif.toml passband --corner tt
start:
	signoff sim signoff/baksif.toml greg_start --corner tt
loop:
	signoff sim signoff/baksif.toml loop --corner tt
clocks:
	signoff sim signoff/baksif.toml clkgen_check --corner tt
iq:
	signoff sim signoff/baksif.toml iq --corner tt
offset:
	signoff sim signoff/baksif.toml offset --corner tt

# cint1's layout from the kit's PCells; a rebuild is byte-identical
layout:
	$(PYTHON) layout/cint1.py

# cint1 extracted by signoff (Magic), its parallel fingers merged into one device each
extracted: layout
	signoff extract layout/extract.toml cint1
	$(PYTHON) scripts/reduce_extracted.py build/extracted/cint1.spice build/extracted/cint1_reduced.spice

clean:
	rm -rf build .pytest_cache

# ilomix make targets

CONFIG ?= signoff/ilomix.toml
BENCH ?= mixer_2g0
CORNER ?= tt
PYTHON ?= python3
PROBES_DIR ?= benches
# Run a layout script in a Python with the klayout module, or else in KLayout itself
LAYOUT_RUN ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r)
BLOCKS = quad lo_chain
RUN ?= build/signoff/ilomix
LABEL ?= sign-off run in $(RUN)

.PHONY: mixer bench test signoff probes im3 iip3-transistor lo-gap-long clean layout extracted pictures datasheet

# Run the whole mixer at typical
mixer: extracted
	signoff sim $(CONFIG) mixer_2g0 --corner tt

# Run one bench at one corner
bench: extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the measurement tests
test:
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off
signoff: extracted
	signoff run $(CONFIG)

# Run the whole-mixer two-tone at tt and slow_cold, outside CI
im3: extracted
	rm -rf build/im3
	signoff sim benches/long.toml mixer_im3_m21 mixer_im3_m18 --corner tt,slow_cold -j 4 --out build/signoff/im3
	$(PYTHON) -m measure.im3_summary build/im3

# Run the whole-mixer two-tone at tt at -21, -15 and -9 dBm a tone, outside CI, beside the model
# Nine runs go side by side.
iip3-transistor: extracted
	/usr/bin/time -f "iip3-transistor: %e s wall, %U s CPU" \
		signoff sim benches/long.toml iip3_transistor --corner tt --samples 0 --out build/signoff/iip3

# Run the LO path through a 1 us LO pause at the CI corners and the two lo_gap crossings, outside CI
lo-gap-long: extracted
	signoff sim benches/long.toml lo_gap_long --corner tt,slow_cold,fast_hot -j 3 --out build/signoff/gap_long
	signoff sim benches/long.toml lo_gap_long --corner slow_cold --at temp=90 -j 1 --out build/signoff/gap_long_ss_hot
	signoff sim benches/long.toml lo_gap_long --corner fast_hot --at temp=-40 -j 1 --out build/signoff/gap_long_fast_cold

clean:
	rm -rf build

# Regenerate the stress probes of lo_drive, tia_overload, lo_gap, startup and startup_lo
probes:
	$(PYTHON) benches/probes.py --top ilomix --instance xdut --nets rf lo ifp ifn vdd 0 --headroom xtia \
		--out $(PROBES_DIR)/stress.spi cells/ilomix.spice cells/balun_rf.spice \
		cells/lo_amp.spice cells/limiter.spice cells/lo_chain.spice cells/quad.spice cells/tia.spice cells/bias.spice
	$(PYTHON) benches/probes.py --top tia_path --instance xpath --nets rfp rfn gateon ifp ifn ifp ifn vdd 0 vcm vssl \
		--out $(PROBES_DIR)/tia_stress.spi benches/tia_path.spi cells/quad.spice cells/tia.spice cells/bias.spice
	$(PYTHON) benches/probes.py --top lo_path --instance xpath --nets lo lop lon vcm vg0 vdd vddchain 0 \
		--out $(PROBES_DIR)/lo_stress.spi benches/lo_path.spi cells/balun_rf.spice cells/lo_amp.spice \
		cells/limiter.spice cells/lo_chain.spice cells/quad.spice cells/bias.spice
	$(PYTHON) benches/probes.py --top startup_path --instance xpath \
		--nets vdd 0 vcm vg0 vssl vtail vcasc vbleed vfcasc vsink ifp ifn \
		--out $(PROBES_DIR)/startup_stress.spi benches/startup_path.spi cells/quad.spice cells/tia.spice cells/bias.spice
	$(PYTHON) benches/probes.py --top startup_lo_path --instance xpath --nets lo vdd 0 \
		--out $(PROBES_DIR)/startup_lo_stress.spi benches/startup_lo_path.spi cells/lo_amp.spice cells/limiter.spice

# Draw the quad and the LO chain
layout: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	$(LAYOUT_RUN) layout/$*.py

# Extract each drawn block with Magic and merge its fingers
extracted: $(BLOCKS:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds cells/%.spice signoff/%.toml layout/merge_fingers.py
	signoff extract -D merged= --to build/extracted/magic signoff/$*.toml $*
	$(PYTHON) -m layout.merge_fingers build/extracted/magic/$*.spice $@

# Draw the pictures in doc/ from the GDS
pictures: layout
	$(LAYOUT_RUN) layout/snapshot.py

# Draw the datasheet plots and write its result tables from a sign-off run
datasheet:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	PYTHONPATH=. $(PYTHON) doc/plots.py --run $(RUN) --label "$(LABEL)"

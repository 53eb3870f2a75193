# ilomix make targets

CONFIG ?= signoff/ilomix.toml
BENCH ?= mixer_2g0
CORNER ?= tt
PYTHON ?= python3

.PHONY: mixer bench test signoff probes clean

# Run the whole mixer at typical
mixer:
	signoff sim $(CONFIG) mixer_2g0 --corner tt

# Run one bench at one corner
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the measurement tests
test:
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off
signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

# Regenerate the stress probes of lo_drive and tia_overload
probes:
	$(PYTHON) benches/probes.py --top ilomix --instance xdut --nets rf lo ifp ifn vdd 0 \
		--out benches/stress.spi cells/ilomix.spice cells/balun_rf.spice \
		cells/lo_amp.spice cells/limiter.spice cells/lo_chain.spice cells/quad.spice cells/tia.spice cells/bias.spice
	$(PYTHON) benches/probes.py --top tia_path --instance xpath --nets rfp rfn gateon ifp ifn ifp ifn vdd 0 vcm vssl \
		--out benches/tia_stress.spi benches/tia_path.spi cells/quad.spice cells/tia.spice cells/bias.spice

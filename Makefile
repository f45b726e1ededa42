PYTHON ?= python3
PRIM = $(PYTHON) -m urbane prim
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: prims signoff test unit clean

prims:
	$(PRIM) mosfet --dev nfet_g5v0d10v5 --w 2 --l 0.5 --fingers 2
	$(PRIM) mosfet --dev pfet_g5v0d10v5 --w 2 --l 0.5 --fingers 2
	$(PRIM) mosfet --dev nfet_03v3_nvt --w 2 --l 0.5 --fingers 1
	$(PRIM) mosfet --dev nfet_g5v0d10v5 --w 0.42 --l 0.5 --fingers 1
	$(PRIM) mosfet --dev pfet_g5v0d10v5 --w 0.42 --l 0.5 --fingers 1
	$(PRIM) mosfet --dev nfet_03v3_nvt --w 0.42 --l 0.5 --fingers 1
	$(PRIM) mirror --dev nfet_g5v0d10v5 --ratio 1:4 --dummies 1
	$(PRIM) mirror --dev pfet_g5v0d10v5 --ratio 1:4 --dummies 1

# every configuration runs, and the target fails if any of them did
signoff: prims
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

unit:
	$(PYTHON) -m pytest -q

test: unit prims signoff

clean:
	rm -rf build

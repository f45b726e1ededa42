PYTHON ?= python3
PRIM = $(PYTHON) -m urbane prim
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: prims pictures gmid sizes netlist control check-rings check-sides noise noise-check noise-design noise-sources noise-seeds noise-breakdown noise-agreement taus signoff test \
	unit clean mc

prims:
	$(PRIM) mosfet --dev nfet_g5v0d10v5 --w 2 --l 0.5 --fingers 2
	$(PRIM) mosfet --dev pfet_g5v0d10v5 --w 2 --l 0.5 --fingers 2
	$(PRIM) mosfet --dev nfet_03v3_nvt --w 2 --l 0.5 --fingers 1
	$(PRIM) mosfet --dev nfet_g5v0d10v5 --w 0.42 --l 0.5 --fingers 1
	$(PRIM) mosfet --dev pfet_g5v0d10v5 --w 0.42 --l 0.5 --fingers 1
	$(PRIM) mosfet --dev nfet_03v3_nvt --w 0.42 --l 0.5 --fingers 1
	$(PRIM) mirror --dev nfet_g5v0d10v5 --ratio 1:4 --dummies 1
	$(PRIM) mirror --dev pfet_g5v0d10v5 --ratio 1:4 --dummies 1
	$(PRIM) pair
	$(PRIM) pair --dev pfet_g5v0d10v5 --name pair_pfet
	$(PRIM) switch
	$(PRIM) capcc --unit 40f --groups a:16,b:16,f:1
	$(PRIM) capcc --unit 40f --layout column --unit-file xschem/pga_sizes.spice --name pga_array \
		--groups a1:1,b1:1,a1p:1,b1p:1,a2:2,b2:2,a4:4,b4:4,a8:8,b8:8,f:1
	$(PRIM) abut --around build/pga_array.gds
	$(PRIM) ring --kind ptap --around build/pair.gds
	$(PRIM) ring --kind ntap --around build/pair_pfet.gds

# gm/ID tables of the three devices at every corner, two ngspice runs at a time
gmid:
	$(PYTHON) -m urbane.sizing.gmid --out build/gmid --jobs 2

# sizes from the tables and the switch runs, written beside the committed copies that the schematics use
sizes: gmid
	$(PYTHON) -m urbane.sizing.ota --tables build/gmid --out build/ota_sizes.spice
	$(PYTHON) -m urbane.sizing.switches --out build/pga_sizes.spice

netlist: build/netlist/ota.spice build/pga.spice

build/netlist/ota.spice: xschem/ota.sch xschem/ota.sym xschem/ota_sizes.spice urbane/netlist.py
	$(PYTHON) -m urbane.netlist xschem/ota.sch --params xschem/ota_sizes.spice -o $@

build/pga.spice: xschem/pga.sch xschem/pga.sym xschem/ota.sch xschem/ota.sym xschem/ota_sizes.spice \
		xschem/pga_sizes.spice urbane/netlist.py
	$(PYTHON) -m urbane.netlist xschem/pga.sch --params xschem/ota_sizes.spice --params xschem/pga_sizes.spice -o $@

# control sources and reading instants of the column's benches, from their row files
BENCH_ROWS = gain settle supply mismatch range pixel noise noise_trnoise float_settle

control: $(BENCH_ROWS:%=build/control/%.spice)

build/control/%.spice: benches/%_rows.toml urbane/control.py
	$(PYTHON) -m urbane.control $< -o build/control/$*

# the pipeline row paper's noise study, its exact network against ngspice .noise, and the design's estimate
noise:
	$(PYTHON) -m urbane.noise --out build/noise

noise-check:
	$(PYTHON) -m urbane.noise check --out build/noise

noise-design: netlist
	$(PYTHON) -m urbane.noise design --out build/noise

# the noise benches' sources at each corner, from ngspice runs of the stand-in, the OTA and the switch
noise-sources: netlist
	$(PYTHON) -m urbane.noise.sources --out build/noise

# the noise benches over seeds 1 to SEEDS at each corner, for the datasheet; not part of make test
SEEDS ?= 8
noise-seeds: netlist control noise-sources
	$(PYTHON) -m urbane.noise.seeds --runs "$(SEEDS)" --jobs "$(JOBS)" --out build/noise/seeds

# the trrandom bench with each source alone over seeds 1 to SEEDS at each corner; not part of make test
noise-breakdown: netlist control noise-sources
	$(PYTHON) -m urbane.noise.breakdown --runs "$(SEEDS)" --jobs "$(JOBS)" --out build/noise/breakdown

# table I of the pipeline row paper recomputed
taus:
	$(PYTHON) -m urbane taus

# the datasheet's picture of the column's capacitor array; not part of make test
pictures: prims
	$(PYTHON) -m urbane.picture build/pga_array.gds -o doc/pga_array.png

# every diff_pair cell in these layouts must sit in a closed tap ring of its well's kind
RINGED = build/ring_ptap_pair.gds build/ring_ntap_pair_pfet.gds

# the extracted column array couples no side-a net to a side-b net, which signoff run signoff/prims.toml writes
check-sides:
	$(PYTHON) -m urbane.checks.sides build/signoff/prims/netlists/pga_array.spice

check-rings:
	$(PYTHON) -m urbane.checks.rings $(RINGED)

# every configuration runs, and the target fails if any of them did
signoff: prims sizes netlist control noise-sources
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

unit:
	$(PYTHON) -m pytest -q

# the trrandom and trnoise benches of the last pga run, corner by corner
noise-agreement:
	$(PYTHON) -m urbane.noise.agreement build/signoff/pga/spec

test: prims gmid netlist control noise-sources unit check-rings noise noise-check noise-design taus signoff check-sides noise-agreement

clean:
	rm -rf build

# the mismatch bench at tt over RUNS samples and its spread at each gain, not part of test or CI
RUNS ?= 500
JOBS ?= 2
mc: netlist control
	$(PYTHON) -m urbane.study.mc --runs "$(RUNS)" --jobs "$(JOBS)" --out build/mc

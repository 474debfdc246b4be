PYTHON_VERSION ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := grtap_1 grinv_2 rx3v_hv_1 rx3v_stk2_1 rx3v_stk3_1
KIT_CELLS := sg13g2_inv_1 sg13g2_buf_1
WORKERS ?= $(shell nproc)
STAGE = @start=$$(date +%s); trap 'echo "stage $@: $$(( $$(date +%s) - start )) s"' EXIT;

.PHONY: all gds views extract lib kit kitrate datasheets block receivers chains variants update-views rule-table ringcheck signoff pending test clean

all: views lib block signoff receivers datasheets

$(VENV)/done: requirements.txt
	$(PYTHON_VERSION) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

TT0_DIODES := build/spice/dantenna_tt0.lib

# the kit's dantenna with transit time 0, named in spice.include for signoff and the characteriser
$(TT0_DIODES): $(VENV)/done $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib
	$(PYTHON) -m bltol.sim.diodes $@

gds: $(VENV)/done
	$(STAGE) $(PYTHON) -m bltol.build gds $(CELLS)

views: gds
	$(STAGE) $(PYTHON) -m bltol.build lef $(CELLS) && $(PYTHON) -m bltol.build verilog $(CELLS)

# the netlists that signoff simulates, for our cells and the kit's comparison cells
extract: gds
	$(STAGE) signoff extract signoff/bltol.toml $(CELLS) $(KIT_CELLS)

lib: extract $(TT0_DIODES)
	$(STAGE) $(PYTHON) -m bltol.characterise --workers $(WORKERS)

kit: extract $(TT0_DIODES)
	$(STAGE) $(PYTHON) -m bltol.characterise --kit --workers $(WORKERS)

# the kit cells through the receivers' rate bench, for the receivers' datasheets
kitrate: extract $(TT0_DIODES)
	$(STAGE) $(PYTHON) -m bltol.receivers.kitrate --workers $(WORKERS)

# the receivers' pages read the last sign-off run's bench figures
datasheets: lib kit kitrate
	$(STAGE) $(PYTHON) -m bltol.datasheet $(CELLS)

# the routed block, always from a clean folder because the flow does not track our views
BLOCK_RESULTS := build/block/results/ihp-sg13g2/bltol_block/base
block: views lib
	$(STAGE) $(PYTHON) -m bltol.block views && rm -rf build/block && mkdir -p build/block && \
	( cd build/block && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	    NUM_CORES=$(WORKERS) > flow.log 2>&1 ) || { tail -40 build/block/flow.log; echo "block: the flow failed; see build/block/flow.log"; exit 1; }; \
	status=0; $(PYTHON) -m bltol.block stripes $(BLOCK_RESULTS)/6_final.def || status=1; \
	$(PYTHON) -m bltol.block final $(BLOCK_RESULTS)/6_final.v || status=1; exit $$status

# doc/receivers.md, from the last sign-off run's receiver benches and its own DC sweeps
receivers: $(VENV)/done
	$(STAGE) $(PYTHON) -m bltol.receivers.report

# doc/stk3_chains.csv: every chain of rx3v_stk3_1 tried, through its stress, rate and current benches on the schematic
chains: $(VENV)/done $(TT0_DIODES)
	$(STAGE) $(PYTHON) -m bltol.receivers.chains --cores $(WORKERS)

# doc/rival_variants.csv: every variant of rx3v_hv_1 and rx3v_stk2_1 tried, through their rate and stress benches on the schematic
variants: $(VENV)/done $(TT0_DIODES)
	$(STAGE) $(PYTHON) -m bltol.receivers.variants --cores $(WORKERS)

# Liberty first, because the Verilog specify delays are read from the committed typical Liberty
update-views: lib
	cp build/lib/*.lib lib/
	$(MAKE) --no-print-directory views
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

rule-table: $(VENV)/done
	$(STAGE) $(PYTHON) -m bltol.rule_deck

ringcheck: gds
	$(STAGE) for cell in $(CELLS); do \
	  klayout -b -r rules/guard_ring.drc -rd input=build/gds/$$cell.gds -rd top=$$cell \
	    -rd report=build/gds/$$cell.ring.lyrdb || exit 1; \
	done

signoff: views lib block $(TT0_DIODES)
	$(STAGE) status=0; signoff run signoff/bltol.toml || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending, the open items:"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' | sed 's/^/  /'

# the tests read the extracted netlists of the kit's comparison cells
test: $(VENV)/done extract
	$(STAGE) $(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rule-table ringcheck signoff

clean:
	rm -rf build

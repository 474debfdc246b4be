PYTHON_VERSION ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := grtap_1 grinv_2
KIT_CELLS := sg13g2_inv_1 sg13g2_buf_1
WORKERS ?= $(shell nproc)
STAGE = @start=$$(date +%s); trap 'echo "stage $@: $$(( $$(date +%s) - start )) s"' EXIT;

.PHONY: all gds views extract lib kit datasheets block receivers update-views rule-table ringcheck signoff pending test clean

all: views lib datasheets block signoff receivers

$(VENV)/done: requirements.txt
	$(PYTHON_VERSION) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gds: $(VENV)/done
	$(STAGE) $(PYTHON) -m bltol.build gds $(CELLS)

views: gds
	$(STAGE) $(PYTHON) -m bltol.build lef $(CELLS) && $(PYTHON) -m bltol.build verilog $(CELLS)

# the netlists that signoff simulates, for our cells and the kit's comparison cells
extract: gds
	$(STAGE) signoff extract signoff/bltol.toml $(CELLS) $(KIT_CELLS)

lib: extract
	$(STAGE) $(PYTHON) -m bltol.characterise --workers $(WORKERS)

kit: extract
	$(STAGE) $(PYTHON) -m bltol.characterise --kit --workers $(WORKERS)

datasheets: lib kit
	$(STAGE) $(PYTHON) -m bltol.datasheet $(CELLS)

# the routed block, always from a clean folder because the flow does not track our views
BLOCK_RESULTS := build/block/results/ihp-sg13g2/bltol_block/base
block: views lib
	$(STAGE) $(PYTHON) -m bltol.block views && rm -rf build/block && mkdir -p build/block && \
	( cd build/block && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	    NUM_CORES=$(WORKERS) > flow.log 2>&1 ) || { tail -40 build/block/flow.log; echo "block: the flow failed; see build/block/flow.log"; exit 1; }; \
	$(PYTHON) -m bltol.block stripes $(BLOCK_RESULTS)/6_final.def

# doc/receivers.md, from the last sign-off run's receiver benches and its own DC sweeps
receivers: $(VENV)/done
	$(STAGE) $(PYTHON) -m bltol.receivers.report

update-views: views lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(PYTHON) -m bltol.build verilog $(CELLS)
	cp build/verilog/*.v verilog/

rule-table: $(VENV)/done
	$(STAGE) $(PYTHON) -m bltol.deck

ringcheck: gds
	$(STAGE) for cell in $(CELLS); do \
	  klayout -b -r rules/guard_ring.drc -rd input=build/gds/$$cell.gds -rd top=$$cell \
	    -rd report=build/gds/$$cell.ring.lyrdb || exit 1; \
	done

signoff: views lib block
	$(STAGE) status=0; signoff run signoff/bltol.toml || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending, the open items:"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' | sed 's/^/  /'

test: $(VENV)/done
	$(STAGE) $(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rule-table ringcheck signoff

clean:
	rm -rf build

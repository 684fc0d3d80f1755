PYTHON ?= .venv/bin/python
CORNER ?= tt_025C_1v80
CELLS ?=
CI_CELLS ?= ulv_sdff_1 ulv_clkbuf_b15_1 ulv_clkbuf_b15_8
CI_TABLES ?= D_hold_fall
CI_TABLES_0V60 ?=
KIT_CI_CELLS ?= sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__clkbuf_1

.PHONY: setup study reports kitref libs test sample mapping paths dcd dcd-sweep vmin vmin-search montecarlo-ci montecarlo signoff check bench

setup: .venv/done

.venv/done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e ".[test]"
	touch $@

# STUDY
study: setup
	$(PYTHON) -m ifclockstudy all --corner $(CORNER) $(if $(CELLS),--cells $(CELLS)) --reports build/reports

reports:
	mkdir -p reports
	cp build/reports/*.md reports/

build/extracted/done:
	signoff extract signoff/kitref.toml --to build/extracted --out build/signoff/extract
	touch $@

kitref: setup build/extracted/done
	$(PYTHON) -m ifclockstudy all --corner tt_025C_1v80 --library kitref --reports build/reports

libs:
	mkdir -p libs/$(CORNER)
	cp build/lib/$(CORNER)/*.lib libs/$(CORNER)/
	$(PYTHON) -m ifclockstudy verilog $(if $(CELLS),--cells $(CELLS))

# TESTS
test: setup build/extracted/done
	@start=$$(date +%s); $(PYTHON) -m pytest -q; status=$$?; \
	echo "stage unit tests: $$(( $$(date +%s) - start )) s"; exit $$status

sample: setup build/extracted/done
	$(PYTHON) -m ifclockstudy all --corner $(CORNER) --cells $(CI_CELLS) \
	    --constraints-from libs/$(CORNER)/ulv_sdff.lib --rebuild $(CI_TABLES)
	$(PYTHON) -m ifclockstudy all --corner tt_025C_0v60 --cells $(CI_CELLS) \
	    --constraints-from libs/tt_025C_0v60/ulv_sdff.lib $(if $(CI_TABLES_0V60),--rebuild $(CI_TABLES_0V60))
	$(PYTHON) -m ifclockstudy all --corner tt_025C_1v80 --cells $(KIT_CI_CELLS) \
	    --constraints-from libs/tt_025C_1v80/kitref_dfxtp_1.lib
	$(PYTHON) -m ifclockstudy times

mapping: setup
	$(PYTHON) -m ifclockstudy mapping

paths: setup
	$(PYTHON) -m ifclockstudy paths --reports build/reports

# The check keeps a build folder of its own, so that it can run beside another stage.
dcd: setup
	@start=$$(date +%s); IFCLOCKSTUDY_BUILD=$(CURDIR)/build/dcd $(PYTHON) -m ifclockstudy.dcd check; status=$$?; \
	echo "stage dcd check: $$(( $$(date +%s) - start )) s"; exit $$status

dcd-sweep: setup
	$(PYTHON) -m ifclockstudy.dcd sweep --reports build/reports

vmin: setup
	@start=$$(date +%s); $(PYTHON) -m ifclockstudy.vmin detectors && \
	    $(PYTHON) -m ifclockstudy.vmin search --cells ulv_sdff_1; status=$$?; \
	echo "stage vmin: $$(( $$(date +%s) - start )) s"; exit $$status

vmin-search: setup
	$(PYTHON) -m ifclockstudy.vmin search --reports build/reports

# One deck of 50 for each CI cell at fixed seeds, in a build folder of its own. No derate comes from 50 samples.
montecarlo-ci: setup
	@start=$$(date +%s); IFCLOCKSTUDY_BUILD=$(CURDIR)/build/mc-ci $(PYTHON) -m ifclockstudy.montecarlo run \
	    --cells ulv_sdff_1 ulv_clkbuf_b15_1 --decks 1 --samples 50 --seed 1000; status=$$?; \
	echo "stage montecarlo-ci: $$(( $$(date +%s) - start )) s"; exit $$status

montecarlo: setup
	$(PYTHON) -m ifclockstudy.montecarlo study --reports build/reports

# BENCHMARK
bench: setup
	$(PYTHON) bench/constraint_sessions.py --report reports/benchmark.md

signoff:
	$(PYTHON) -m ifclockstudy pending
	$(PYTHON) -m ifclockstudy account
	@start=$$(date +%s); signoff run signoff/ulv.toml; status=$$?; \
	echo "stage signoff ulv: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); signoff run signoff/kitref.toml; status=$$?; \
	echo "stage signoff kitref: $$(( $$(date +%s) - start )) s"; exit $$status

# The distortion check holds one core for about eleven minutes, the unit tests mostly one and the Monte Carlo
# flip-flop deck one for about eight, so the three run side by side.
check: setup
	$(MAKE) --no-print-directory -j3 test dcd montecarlo-ci
	$(MAKE) --no-print-directory sample mapping paths vmin signoff

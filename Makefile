PYTHON ?= python3
CORNER ?= tt
JOBS ?= $(shell nproc)
export PIP_NO_CACHE_DIR = 1
export PIP_DISABLE_PIP_VERSION_CHECK = 1
# the stock OpenROAD flow and the python that has its klayout module
export FLOW_HOME ?= /opt/orfs/flow
export PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: setup tools build tables channel case lane tx txslice link model logic op pi flow sta crossed wireload cmrange closedloop closedloop-plot board2 test signoff clean

setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# ngspice, iverilog and signoff come with the machine; stop at once if one is missing
tools:
	@for tool in ngspice iverilog vvp verilator yosys openroad klayout signoff patch; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "missing the stock flow at $(FLOW_HOME)"; exit 1; }
	@"$(PYTHON_EXE)" -c "import klayout.db" || { echo "no klayout module in $(PYTHON_EXE)"; exit 1; }
	@test -f "$${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" || { echo "missing ASAP7 models"; exit 1; }

# generated files are rebuilt into build/ and compared with the committed ones by signoff
build: tables channel

tables: setup tools
	$(PYTHON) sizing/gmid.py --out build/sizing/tables
	$(PYTHON) sizing/delay.py --out build/sizing/tables
	$(PYTHON) sizing/txdrv.py --out build/sizing/tables

# board.sp is written from the committed fit data, channel/board_fit.csv, without fitting;
# after a change of the channel, python3 channel/board.py --fit refits and rewrites channel/
channel: setup tools
	$(PYTHON) channel/board.py --out build/channel

# the logic bench's parameter case, from the typical corner's block runs
case: setup tools
	$(PYTHON) benches/lane.py --corner tt --write-params tests/cases/model_tt.json

lane: setup tools
	$(PYTHON) benches/lane.py --corner $(CORNER)

# the transmitter's own bench (calibration, impedance, return loss; in CI at every corner)
tx: setup tools
	$(PYTHON) benches/tx.py --corner $(CORNER)

# outside CI for now: the transmitter slice's transient (swing, jitter, energy), about 1000 CPU-s
# a corner on transistors (signoff/pending)
txslice: setup tools
	$(PYTHON) benches/txser.py --corner $(CORNER)

# outside CI for now: the link, the project's transmitter, the board AC-coupled and the receiver
# slice on the codes its logic found on the model from the link's own block runs (signoff/pending);
# TX=behavioural runs the architecture's behavioural first step, an SST's levels, instead
TX ?= slice
link: setup tools
	$(PYTHON) benches/link.py --corner $(CORNER) --transmitter $(TX)

model: setup tools
	$(PYTHON) benches/model_bench.py --corner $(CORNER)

logic: setup tools
	$(PYTHON) benches/logic.py

op: setup tools
	$(PYTHON) benches/op.py --corner $(CORNER)

pi: setup tools
	$(PYTHON) benches/pi.py --corner $(CORNER)

# rx_logic through the stock flow, and the routed block's picture for doc/
flow: setup tools
	$(PYTHON) benches/flow.py --image doc/rx_logic_routed.png

# rx_logic synthesised by the flow's synthesis step and timed by OpenSTA before placement, at the
# kit's slow and fast libraries
sta: setup tools
	$(PYTHON) benches/sta.py

# outside CI: each block's shortest bench at the crossings, into doc/crossed-corners.md;
# CROSSED="tt ss ff a b c d e" adds the locked corners
CROSSED ?= a b c d e
crossed: setup tools
	$(PYTHON) benches/crossed.py --jobs $(JOBS) --corners $(CROSSED)

# outside CI: every row with cwire doubled, into doc/wire-loads.md;
# ESTIMATED=build/signoff/rx/report.json reads the estimated figures from a whole run
wireload: setup tools
	$(PYTHON) benches/wireload.py --jobs $(JOBS) $(if $(ESTIMATED),--estimated $(ESTIMATED))

# outside CI: the front end's eye at transmitter common modes of 0.50, 0.55 and 0.60 V at ss and ff
cmrange: setup tools
	$(PYTHON) benches/frontend.py --common-range

# outside CI: rx_logic in ngspice's d_cosim (Icarus) with the whole transistor lane, its loop
# released 6 codes above the logic's code on the model (CORNER=ff or ss); the corner's model
# parameters come from the lane's block runs. The ss deck took 7508 CPU-s on one core.
CLOSEDLOOP ?= build/closedloop/$(CORNER)
closedloop: setup tools
	@mkdir -p $(CLOSEDLOOP)
	$(PYTHON) benches/lane.py --corner $(CORNER) --write-params $(CLOSEDLOOP)/model_params.json
	$(PYTHON) -u benches/closedloop.py --corner $(CORNER) --params $(CLOSEDLOOP)/model_params.json \
	  --workdir $(CLOSEDLOOP) > $(CLOSEDLOOP)/closedloop.out; status=$$?; \
	  cat $(CLOSEDLOOP)/closedloop.out; exit $$status

# the training traces of both corners' runs, for doc/
closedloop-plot: setup
	$(PYTHON) benches/closedloop.py --plot doc/closedloop.png build/closedloop/ff/closedloop.json \
	  build/closedloop/ss/closedloop.json

# outside CI: the second board (channel/README.md, its second board's section) into build/board2,
# then the lane and the model bench through it at CORNER, each into build/board2/CORNER: its
# block runs go through it, each bench making its own, and its model is built from them
BOARD2 ?= build/board2/$(CORNER)
board2: setup tools
	$(PYTHON) channel/board.py --second --out build/board2 --work build/board2/work
	@mkdir -p $(BOARD2)
	$(PYTHON) -u benches/lane.py --corner $(CORNER) --board build/board2/board.sp \
	  --workdir $(BOARD2)/lane --plot $(BOARD2)/eye.png > $(BOARD2)/lane.log; status=$$?; \
	  cat $(BOARD2)/lane.log; exit $$status
	$(PYTHON) -u benches/model_bench.py --corner $(CORNER) --board build/board2/board.sp \
	  --workdir $(BOARD2)/model > $(BOARD2)/model.log; status=$$?; \
	  cat $(BOARD2)/model.log; exit $$status

test: setup tools build
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

signoff: setup tools
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run signoff/rx.toml -j $(JOBS) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off failed"; exit 1; }

clean:
	rm -rf build

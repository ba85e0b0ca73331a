# zulu-crossings
JOBS ?= $(shell nproc)
BUILD := build
# print a step's wall time for doc/budget.rst
TIMED = start=$$(date +%s); trap 'echo "make: $@ took $$(( $$(date +%s) - start )) s"' EXIT;

.PHONY: setup build characterise test unit flow-test clean

setup:
	@bash scripts/setup.sh

build: setup
	@$(TIMED) cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release > /dev/null && cmake --build $(BUILD) -j$(JOBS)

characterise: build
	@$(TIMED) $(BUILD)/zulu characterise --jobs $(JOBS)

unit: build
	@$(TIMED) cd $(BUILD) && ctest --output-on-failure -j$(JOBS)

flow-test: characterise
	@$(TIMED) status=0; export JOBS=$(JOBS); bash tests/flow/run.sh || status=1; bash tests/flow/cases.sh || status=1; exit $$status

test: unit flow-test

clean:
	rm -rf $(BUILD)

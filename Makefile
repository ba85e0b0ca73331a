# zulu-crossings
JOBS ?= $(shell nproc)
BUILD := build

.PHONY: setup build characterise test unit flow-test clean

setup:
	@bash scripts/setup.sh

build: setup
	@cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release > /dev/null
	@cmake --build $(BUILD) -j$(JOBS)

characterise: build
	@$(BUILD)/zulu characterise --jobs $(JOBS)

unit: build
	@cd $(BUILD) && ctest --output-on-failure -j$(JOBS)

flow-test: characterise
	@status=0; export JOBS=$(JOBS); bash tests/flow/run.sh || status=1; bash tests/flow/cases.sh || status=1; exit $$status

test: unit flow-test

clean:
	rm -rf $(BUILD)

# Link model

BUILD ?= ../build
OUT := $(BUILD)/model
MEAS_LIBRARY := $(BUILD)/meas/libmeas.a
CXX = g++
FLAGS := -O2 -std=c++17 -Wall -Wextra
TEST_FLAGS := -DMODEL_CASES=\"$(abspath ../tests/cases/model)\"
CATCH_LIBS := /usr/lib/libCatch2Main.a /usr/lib/libCatch2.a

LIB_SOURCES := $(wildcard lib/*.cpp)
LIB_OBJECTS := $(patsubst lib/%.cpp,$(OUT)/obj/lib/%.o,$(LIB_SOURCES))
TOOL_SOURCES := $(wildcard tools/*.cpp)
TOOLS := $(patsubst tools/%.cpp,$(OUT)/%,$(TOOL_SOURCES))
TOOL_OBJECTS := $(patsubst tools/%.cpp,$(OUT)/obj/tools/%.o,$(TOOL_SOURCES))
TEST_SOURCES := $(wildcard tests/*_test.cpp)
TEST_OBJECTS := $(patsubst tests/%.cpp,$(OUT)/obj/tests/%.o,$(TEST_SOURCES))
TEST_BINARY := $(OUT)/model_tests
LIBRARY := $(OUT)/libmodel.a

MAKEFLAGS += --no-print-directory

# Verilated logic, with the error bit in the demux slot that the model samples it in
ERR_SLOT := 2
RTL := $(addprefix ../,$(shell cat ../rtl/rtl.f))
VERILATED := $(OUT)/verilated
VERILATED_LIBRARY := $(VERILATED)/Vrx_ctrl__ALL.a
VERILATOR_ROOT := $(shell verilator --getenv VERILATOR_ROOT)
LOOP_FLAGS := $(FLAGS) -DMODEL_ERR_SLOT=$(ERR_SLOT) -I$(VERILATED) -isystem $(VERILATOR_ROOT)/include \
  -isystem $(VERILATOR_ROOT)/include/vltstd -Wno-unused-parameter
LOOP_OBJECTS := $(OUT)/obj/loop/rx_ctrl_logic.o $(OUT)/obj/loop/watch.o $(OUT)/obj/loop/link_loop.o \
  $(OUT)/obj/loop/margin_scan.o $(OUT)/obj/bench/closed_loop_bench.o
LOOP_TOOLS := $(OUT)/link_loop $(OUT)/margin_scan $(OUT)/closed_loop_bench

.PHONY: all test loop clean

all: $(TOOLS) $(TEST_BINARY) loop

loop: $(LOOP_TOOLS)

$(VERILATED_LIBRARY): $(RTL) Makefile
	@mkdir -p $(VERILATED)
	verilator --cc --build -j 2 --assert -O3 -Wno-fatal -Wno-lint -Wno-style -GErrSlot=$(ERR_SLOT) \
	  -CFLAGS "-O2 -std=c++17" --top-module rx_ctrl --Mdir $(VERILATED) $(RTL) > $(VERILATED)/build.log 2>&1 \
	  || { tail -20 $(VERILATED)/build.log; exit 1; }

$(OUT)/obj/loop/%.o: loop/%.cpp $(VERILATED_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(LOOP_FLAGS) -MMD -MP -c $< -o $@

$(OUT)/obj/bench/%.o: ../bench/logic/%.cpp $(VERILATED_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(LOOP_FLAGS) -MMD -MP -c $< -o $@

$(OUT)/link_loop: $(OUT)/obj/loop/link_loop.o $(OUT)/obj/loop/rx_ctrl_logic.o $(OUT)/obj/loop/watch.o $(LIBRARY) $(MEAS_LIBRARY) $(VERILATED_LIBRARY)
	$(CXX) $(FLAGS) $^ $(VERILATED)/libverilated.a -lfftw3 -lpthread -o $@

$(OUT)/margin_scan: $(OUT)/obj/loop/margin_scan.o $(OUT)/obj/loop/rx_ctrl_logic.o $(OUT)/obj/loop/watch.o $(LIBRARY) $(MEAS_LIBRARY) $(VERILATED_LIBRARY)
	$(CXX) $(FLAGS) $^ $(VERILATED)/libverilated.a -lfftw3 -lpthread -o $@

$(OUT)/closed_loop_bench: $(OUT)/obj/bench/closed_loop_bench.o $(OUT)/obj/loop/rx_ctrl_logic.o $(OUT)/obj/loop/watch.o $(LIBRARY) $(MEAS_LIBRARY) $(VERILATED_LIBRARY)
	$(CXX) $(FLAGS) $^ $(VERILATED)/libverilated.a -lfftw3 -lpthread -o $@

# The eye, PRBS and wave readers are the measurement tools' own.
$(MEAS_LIBRARY):
	$(MAKE) -C ../meas BUILD=$(abspath $(BUILD))

$(LIBRARY): $(LIB_OBJECTS)
	@mkdir -p $(@D)
	rm -f $@
	$(AR) rcs $@ $^

$(OUT)/obj/%.o: %.cpp
	@mkdir -p $(@D)
	$(CXX) $(FLAGS) -MMD -MP -c $< -o $@

$(OUT)/obj/tests/%.o: tests/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(FLAGS) $(TEST_FLAGS) -MMD -MP -c $< -o $@

$(TOOLS): $(OUT)/%: $(OUT)/obj/tools/%.o $(LIBRARY) $(MEAS_LIBRARY)
	$(CXX) $(FLAGS) $^ -lfftw3 -o $@

$(TEST_BINARY): $(TEST_OBJECTS) $(LIBRARY) $(MEAS_LIBRARY)
	$(CXX) $(FLAGS) $^ $(CATCH_LIBS) -lfftw3 -o $@

# Count test cases from the XML report, so a crash that cuts the report short
# still counts as one failure.
test: $(TEST_BINARY)
	@report=$(OUT)/model_tests.xml; \
	$(TEST_BINARY) --durations yes --reporter console --reporter XML::out=$$report; status=$$?; \
	passed=$$(grep -c '<OverallResult success="true"' $$report); \
	failed=$$(grep -c '<OverallResult success="false"' $$report); \
	grep -q '<OverallResultsCases' $$report || failed=$$((failed + 1)); \
	if [ $$status -ne 0 ] && [ $$failed -eq 0 ]; then failed=1; fi; \
	echo "model: $$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

clean:
	rm -rf $(OUT)

-include $(patsubst %.o,%.d,$(LIB_OBJECTS) $(TOOL_OBJECTS) $(TEST_OBJECTS) $(LOOP_OBJECTS))

# Link model

BUILD ?= ../build
OUT := $(BUILD)/model
MEAS_LIBRARY := $(BUILD)/meas/libmeas.a
CXX = g++
FLAGS := -O2 -std=c++17 -Wall -Wextra
TEST_FLAGS := -DMODEL_CASES=\"$(abspath tests/cases)\"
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

.PHONY: all test clean

all: $(TOOLS) $(TEST_BINARY)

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

-include $(patsubst %.o,%.d,$(LIB_OBJECTS) $(TOOL_OBJECTS) $(TEST_OBJECTS))

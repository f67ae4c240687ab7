# Measurement tools

BUILD ?= ../build
OUT := $(BUILD)/meas
CXX = g++
FLAGS := -O2 -std=c++17 -Wall -Wextra
LDLIBS := -lfftw3
CATCH_LIBS := /usr/lib/libCatch2Main.a /usr/lib/libCatch2.a

LIB_SOURCES := $(wildcard lib/*.cpp)
LIB_OBJECTS := $(patsubst lib/%.cpp,$(OUT)/obj/lib/%.o,$(LIB_SOURCES))
TOOL_SOURCES := $(wildcard tools/*.cpp)
TOOLS := $(patsubst tools/%.cpp,$(OUT)/%,$(TOOL_SOURCES))
TEST_SOURCES := $(wildcard tests/*_test.cpp)
TEST_OBJECTS := $(patsubst tests/%.cpp,$(OUT)/obj/tests/%.o,$(TEST_SOURCES))
TOOL_OBJECTS := $(patsubst tools/%.cpp,$(OUT)/obj/tools/%.o,$(TOOL_SOURCES))
TEST_BINARY := $(OUT)/meas_tests
LIBRARY := $(OUT)/libmeas.a

MAKEFLAGS += --no-print-directory

.PHONY: all test clean

all: $(TOOLS) $(TEST_BINARY)

$(LIBRARY): $(LIB_OBJECTS)
	@mkdir -p $(@D)
	rm -f $@
	$(AR) rcs $@ $^

$(OUT)/obj/%.o: %.cpp
	@mkdir -p $(@D)
	$(CXX) $(FLAGS) -MMD -MP -c $< -o $@

# Tool tests read their inputs from the project's test cases
$(TEST_OBJECTS): FLAGS += -DMEAS_CASES='"$(abspath ../tests/cases)"'

$(TOOLS): $(OUT)/%: $(OUT)/obj/tools/%.o $(LIBRARY)
	$(CXX) $(FLAGS) $^ $(LDLIBS) -o $@

$(TEST_BINARY): $(TEST_OBJECTS) $(LIBRARY)
	$(CXX) $(FLAGS) $^ $(CATCH_LIBS) $(LDLIBS) -o $@

# Count test cases from the XML report, so a crash that cuts the report short
# still counts as one failure.
test: $(TEST_BINARY) $(TOOLS)
	@report=$(OUT)/meas_tests.xml; \
	$(TEST_BINARY) --durations yes --reporter console --reporter XML::out=$$report; status=$$?; \
	passed=$$(grep -c '<OverallResult success="true"' $$report); \
	failed=$$(grep -c '<OverallResult success="false"' $$report); \
	grep -q '<OverallResultsCases' $$report || failed=$$((failed + 1)); \
	if [ $$status -ne 0 ] && [ $$failed -eq 0 ]; then failed=1; fi; \
	echo "meas: $$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

clean:
	rm -rf $(OUT)

-include $(patsubst %.o,%.d,$(LIB_OBJECTS) $(TOOL_OBJECTS) $(TEST_OBJECTS))

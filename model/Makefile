# Recoda loop model

LOGIC ?= ../logic
BUILD ?= ../build/model
CXX ?= g++
CXXFLAGS ?= -O2
override CXXFLAGS += -std=c++17 -Wall -Wextra

VERILATOR ?= verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
CONTROLLER := $(BUILD)/controller
SV := $(sort $(wildcard $(LOGIC)/*.sv))
INCLUDES := -I. -isystem $(CONTROLLER) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

LIBRARY_SOURCES := tables.cpp plant.cpp loop.cpp nominal_tables.cpp measure.cpp compare.cpp
LIBRARY_OBJECTS := $(LIBRARY_SOURCES:%.cpp=$(BUILD)/obj/%.o)
CONTROLLER_LIBRARIES := $(CONTROLLER)/libVrecoda_controller.a $(CONTROLLER)/libverilated.a
HEADERS := $(wildcard *.hpp)

# The jitter program is built once its source is there
JITTER := $(if $(wildcard jitter.cpp),$(BUILD)/recoda_jitter)

.PHONY: all test clean

all: $(BUILD)/recoda_model $(BUILD)/librecoda_model.a $(JITTER)

# Verilate the controller
$(CONTROLLER_LIBRARIES) $(CONTROLLER)/Vrecoda_controller.h &: $(SV)
	@mkdir -p $(CONTROLLER)
	$(VERILATOR) --cc --build -O2 --top-module recoda_controller --Mdir $(CONTROLLER) $(SV) > $(CONTROLLER)/build.log 2>&1 \
		|| { cat $(CONTROLLER)/build.log; exit 1; }
	@echo "model: controller verilated into $(CONTROLLER)"

$(BUILD)/obj/%.o: %.cpp $(HEADERS) $(CONTROLLER)/Vrecoda_controller.h
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -c $< -o $@

# Loop library for the model and the logic bench
$(BUILD)/librecoda_model.a: $(LIBRARY_OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(BUILD)/recoda_model: $(BUILD)/obj/main.o $(BUILD)/librecoda_model.a $(CONTROLLER_LIBRARIES)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

$(BUILD)/recoda_jitter: jitter.cpp $(wildcard jitter.hpp)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ jitter.cpp

# Run the model's own measurement tests
$(BUILD)/recoda_model_test: $(BUILD)/obj/test.o $(BUILD)/librecoda_model.a $(CONTROLLER_LIBRARIES)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

test: $(BUILD)/recoda_model_test
	$(BUILD)/recoda_model_test

clean:
	rm -rf $(BUILD)

# ovadder: cells, views and sign-off. Everything is built under build/.

CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
PYTHON ?= .venv/bin/python

SOURCES := $(wildcard src/*.cpp src/cells/*.cpp)
HEADERS := $(wildcard src/*.h src/*/*.h template/*.h)
OBJECTS := $(patsubst src/%.cpp,build/obj/%.o,$(SOURCES))
OVGEN := build/bin/ovgen

.PHONY: all ovgen cells signoff test views clean

all: cells signoff

ovgen: $(OVGEN)

build/obj/%.o: src/%.cpp $(HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(OVGEN): $(OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(OBJECTS) -o $@

cells: $(OVGEN)
	$(OVGEN) --out build all

signoff: cells
	signoff run signoff/ovadder.toml

test: $(OVGEN)
	$(PYTHON) -m pytest -q tests

views: cells
	mkdir -p lef
	cp build/lef/*.lef lef/

clean:
	rm -rf build

# tauvane: views, checks and tests

TCLSH   ?= tclsh
CONFIG  := signoff/bpf3.toml
DESIGNS := $(wildcard designs/*.tcl)
SOURCES := $(wildcard tauvane/*.tcl) $(DESIGNS)
VIEWS   := build/views.done

export TCLLIBPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all views drc lvs pex unit test clean

all: views

views: $(VIEWS)

$(VIEWS): $(SOURCES)
	@rm -f $@
	@for design in $(DESIGNS); do \
	    echo "tauvane: $$design"; \
	    $(TCLSH) $$design || exit 1; \
	done
	@touch $@

drc lvs pex:
	signoff run $(CONFIG) --only $@

unit:
	$(TCLSH) tests/all.tcl

test: views unit
	signoff run signoff/bpf3.toml

clean:
	rm -rf build .tauvane-stage-*

PYTHON ?= python3
BUILD ?= build
CONFIG = signoff/sqrt_extractor.toml

# what the layouts and netlists are built from: the generators and the characterisation they size from
SOURCES := $(shell find liroot characterisation -name '*.py' -o -name '*.toml')
LAYOUTS = $(BUILD)/layouts.done

.PHONY: all setup layouts schematics check-layout unit signoff test clean

all: setup layouts signoff

# the pinned Python packages that the project imports, from the one list that .ci/run uses too
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# layouts, schematics and their manifests under $(BUILD), built again only when a source is newer
layouts: $(LAYOUTS)

$(LAYOUTS): $(SOURCES)
	$(PYTHON) -m liroot.build $(BUILD)
	$(PYTHON) -m liroot.layout.picture $(BUILD) >/dev/null
	touch $@

# copy the built schematics over the committed ones after a sizing change
schematics: layouts
	cp $(BUILD)/cells/*.spice cells/

check-layout: layouts
	$(PYTHON) -m liroot.layout.check $(BUILD)

unit:
	$(PYTHON) -m pytest -q tests

signoff: layouts
	signoff run $(CONFIG)

# each stage prints its wall time
test:
	@for stage in setup unit check-layout signoff; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage || exit 1; \
	  echo "== $$stage took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf $(BUILD)

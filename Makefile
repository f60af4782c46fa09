PYTHON ?= python3
BUILD ?= build
CONFIG = signoff/sqrt_extractor.toml

.PHONY: all layouts schematics check-layout unit signoff test clean

all: layouts signoff

# layouts, schematics and their manifests under $(BUILD)
layouts:
	$(PYTHON) -m liroot.build $(BUILD)
	$(PYTHON) -m liroot.layout.picture $(BUILD) >/dev/null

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
	@for stage in unit check-layout signoff; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage || exit 1; \
	  echo "== $$stage took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf $(BUILD)

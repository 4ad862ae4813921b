# drawn DAC and decoupling array

KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_DIR := build/layout

.PHONY: layout layout_png kit_rules

layout: $(LAYOUT_DIR)/cdac.gds $(LAYOUT_DIR)/decap.gds

# The kit's PCell library writes a preprocessed module under the temporary folder by a fixed
# name and deletes it again, so two builds at once (planted faults run in parallel) collide
# there. Each build gets a temporary folder of its own.
$(LAYOUT_DIR)/cdac.gds $(LAYOUT_DIR)/decap.gds &: layout/cdac_layout.py
	mkdir -p $(LAYOUT_DIR)/tmp
	TMPDIR=$(abspath $(LAYOUT_DIR)/tmp) $(KLAYOUT_PYTHON) layout/cdac_layout.py $(LAYOUT_DIR)

layout_png: layout
	$(KLAYOUT_PYTHON) layout/core_png.py $(LAYOUT_DIR)/cdac.gds $(LAYOUT_DIR)/decap.gds doc/core.png

kit_rules: layout
	$(KLAYOUT_PYTHON) scripts/kit_rules.py $(LAYOUT_DIR)/cdac.gds $(LAYOUT_DIR)/decap.gds

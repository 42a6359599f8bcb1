LAYOUT_GDS := build/gds/indmux_core.gds
# the kit's PCell library writes its preprocessed modules under the temporary folder by fixed
# names and removes them, so two builds at once (signoff builds its faults side by side) race;
# each build gets a folder of its own
KLAYOUT := TMPDIR=$$(mktemp -d) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

.PHONY: layout layout-plot

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/indmux_core.py
	$(KLAYOUT) layout/indmux_core.py

layout-plot: $(LAYOUT_GDS)
	$(KLAYOUT) layout/plot.py

# the drawn core's sign-off reads this GDS, so every build draws it
build: layout

LAYOUT_GDS := build/gds/indmux_core.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

.PHONY: layout layout-plot

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/indmux_core.py
	$(KLAYOUT) layout/indmux_core.py

layout-plot: $(LAYOUT_GDS)
	$(KLAYOUT) layout/plot.py

# the drawn core's sign-off reads this GDS, so every build draws it
build: layout

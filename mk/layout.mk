# Layout of the drawn cells and their views

LAYOUT_CELLS := hyst lin summer
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
LAYOUT_VIEWS := $(LAYOUT_CELLS:%=doc/layout_%.png)

.PHONY: layout layout-views

layout: $(LAYOUT_GDS)

build/gds/%.gds: layout/draw.py layout/pcell.py design/%.spice design/size.py $(wildcard design/sizing/*.py) | build/tables/nmos.csv
	$(PYTHON) layout/draw.py $*

# PNG of each cell, drawn by KLayout from the GDS
layout-views: $(LAYOUT_VIEWS)

doc/layout_%.png: build/gds/%.gds layout/views.py
	klayout -zz -r layout/views.py -rd gds=$< -rd png=$@

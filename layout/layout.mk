# ----------------------------------------------------------------------------
# layout.mk                    preamp pair GDS and its picture
# ----------------------------------------------------------------------------

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout: build/gds/preamp_pair.gds

# Magic carries on after a script error, so the old GDS is removed first and
# the new one must exist afterwards.
build/gds/preamp_pair.gds: layout/preamp_pair.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/preamp_pair.tcl
	test -s $@

layout-png: build/gds/preamp_pair.gds
	klayout -zz -r layout/layout_png.py -rd gds=build/gds/preamp_pair.gds \
	    -rd png=doc/preamp_pair_layout.png

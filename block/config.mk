# OpenROAD-flow-scripts configuration of the routed block on sky130hd.
# `make block` in the project's root runs the flow on it into build/block/,
# with the views that `make liberty` has just built.

ODREL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
ODREL_BUILD := $(ODREL_ROOT)/build

export DESIGN_NAME     = odrel_check
export DESIGN_NICKNAME = odrel_check
export PLATFORM        = sky130hd

export VERILOG_FILES = $(ODREL_ROOT)/block/odrel_check.v
export SDC_FILE      = $(ODREL_ROOT)/block/constraint.sdc

# Our cells beside the platform's: the site LEF before the cell LEFs, so that
# each macro finds SITE odrel_dh (ODB-0186 otherwise), and Liberty at tt.
export ADDITIONAL_SITES = odrel_dh
export ADDITIONAL_LEFS  = $(ODREL_BUILD)/lef/odrel_dh.lef \
                          $(sort $(wildcard $(ODREL_BUILD)/lef/odrel_*__*.lef))
export ADDITIONAL_LIBS  = $(sort $(wildcard $(ODREL_BUILD)/lib/odrel_*__tt_025C_1v80.lib))
export ADDITIONAL_GDS   = $(sort $(wildcard $(ODREL_BUILD)/gds/odrel_*__*.gds))

# A 60 um square die: double-height rows need an even number of unithd rows,
# and the core's height, 43.52 um, is eight odrel_dh rows.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 8.16 54.74 51.68
export PLACE_DENSITY = 0.45

# The platform's pdn.tcl lays met1 follow-pin rails from every row and takes
# the top edge of an R0 row as power, which is a VGND edge of an odrel_dh row
# (design review P2). The odrel_dh rows are hidden from pdngen and put back.
export PRE_PDN_TCL  = $(ODREL_ROOT)/block/pdn_hide_dh_rows.tcl
export POST_PDN_TCL = $(ODREL_ROOT)/block/pdn_restore_dh_rows.tcl

export OR_SEED = 1

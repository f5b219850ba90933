# ------------------------------------------------------------------------
# xschemrc  symbol library path of gazlna's schematic views
# ------------------------------------------------------------------------

# library path
# XSCHEM_SHAREDIR is set by xschem itself, so the system devices are found
# wherever xschem is installed. The project's folder comes first.
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices

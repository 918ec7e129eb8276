set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :[pwd]/xschem
append XSCHEM_LIBRARY_PATH :[pwd]/cells
set top_is_subckt 1
set spiceprefix 1
set undo_type memory

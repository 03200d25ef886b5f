# xschem settings for netlisting the leaf cells
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library
set top_is_subckt 1
set undo_type memory
set spiceprefix 1

# xschem settings for Hurdle's leaf cells: this folder first (own device and wire-load
# symbols), then xschem's own device library (pins, capacitors, resistors).
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices

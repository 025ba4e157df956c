# predictions of the sizer that lie outside the tool's limits against ngspice on the schematic;
# each entry is kept as an expected failure with its reason, and none is listed at present
miss = []

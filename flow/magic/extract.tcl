# Resistance extraction of a routed layout for werom extract
# WEROM_GDS and WEROM_TOP name the layout; the .ext and .res.ext files land in the current folder
crashbackups stop

# vias as paint, so that each net is one node of the top cell
gds readonly true
gds flatglob VIA_*
gds flatglob via*
gds read $::env(WEROM_GDS)
load $::env(WEROM_TOP)
select top cell

extract style ngspice()
extract do resistance
extract all
ext2sim labels on
ext2sim

# the standard cells stay black boxes: their own parasitics belong to the cells' Liberty
extresist tolerance 10
extresist blackbox on
extresist all
quit -noprompt

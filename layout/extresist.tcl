crashbackups stop
drc off
gds read $env(LAYOUT_GDS)
load presla_input
flatten -nolabels -dotoplabels presla_input_flat
load presla_input_flat
select top cell
expand

# The top cell's labels name the nets, and each becomes its net's drive point.
extract do local
extract all
ext2sim labels on
ext2sim
extresist tolerance 1
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o presla_input_flat.spice
quit -noprompt

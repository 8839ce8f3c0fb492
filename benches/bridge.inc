* BRIDGE
* 1.0 V excitation centred on vcm with 3.5 kohm arms, so each output has 1.75 kohm behind it
* the deck's own source VID at node vid splits the differential input across the two arms
VCM cm 0 {vcm}
ETOP top 0 cm 0 1
VTOP topx top 0.5
VBOT botx bot 0.5
EBOT botx 0 cm 0 1
RA1 topx bp {rarm} noisy=0
RA2 bp bot {rarm} noisy=0
RA3 topx bn {rarm} noisy=0
RA4 bn bot {rarm} noisy=0
EP inp bp vid 0 0.5
EN inn bn vid 0 -0.5

* clock-tree load model on one buffer output: 20 fF, 100 ohm, 40 fF
.subckt clock_tree_load in vss
cnear in vss {20f*cscale}
rwire in far {100*rscale}
cfar far vss {40f*cscale}
.ends clock_tree_load

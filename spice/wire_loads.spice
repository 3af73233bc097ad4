* estimated wire loads of the drawn core's long nets, for schematic runs of the modulator
cw1 vg1p vssa 30f
cw2 vg1n vssa 30f
cw3 v1p vssa 40f
cw4 v1n vssa 40f
cw5 vg2p vssa 20f
cw6 vg2n vssa 20f
cw7 v2p vssa 40f
cw8 v2n vssa 40f
cw9 z1p vssa 10f
cw10 z1n vssa 10f
cw11 z2p vssa 10f
cw12 z2n vssa 10f

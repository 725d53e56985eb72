* attempt J
.param w1=160 nf1=20 wq=64 nfq=8 lq=0.35 w7=144 nf7=16 l7=0.5 lrl=16.4
.param wb1=8 lrb=4.4 wb2=3.5 wb3=4.5 wb4=4.5 wb5=6 lrx=3.45 lro=1.73
.param wr2=8 wr3=11 lrs=6.9 la=1 wa=4 lan=1 wan=2 wat=1
.param ibias_ua=80

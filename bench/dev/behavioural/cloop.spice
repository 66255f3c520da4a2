* Loop capacitor, behavioural
.subckt cloop a b
c1 a b 5p
.ends cloop

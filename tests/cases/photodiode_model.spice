* photodiode model for the admittance reader's test, values unlike the bench's
.subckt photodiode pad junction anode
cj junction anode 5p
rshunt junction anode 10meg
rbond junction bond 20
lbond bond pad 2n
.ends photodiode

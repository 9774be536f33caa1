* ffe_driver mainp mainn prep pren postp postn pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5 vbn txp txn vdd vss
.subckt ffe_driver mainp mainn prep pren postp postn pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5 vbn txp txn vdd vss
.param th={vdd/2}
bpre ipre vss v = 75u*((v(pre0)>th) + 2*(v(pre1)>th) + 4*(v(pre2)>th) + 8*(v(pre3)>th))
bpost ipost vss v = 50u*((v(post0)>th) + 2*(v(post1)>th) + 4*(v(post2)>th) + 8*(v(post3)>th) + 16*(v(post4)>th) + 32*(v(post5)>th))
rpre ipre vss 1meg
rpost ipost vss 1meg
bsteerp txp vss i = (8m - v(ipre) - v(ipost))*0.5*(1-tanh(20*(v(mainp)-v(mainn)))) + v(ipre)*0.5*(1+tanh(20*(v(prep)-v(pren)))) + v(ipost)*0.5*(1+tanh(20*(v(postp)-v(postn))))
bsteern txn vss i = (8m - v(ipre) - v(ipost))*0.5*(1+tanh(20*(v(mainp)-v(mainn)))) + v(ipre)*0.5*(1-tanh(20*(v(prep)-v(pren)))) + v(ipost)*0.5*(1-tanh(20*(v(postp)-v(postn))))
rp vdd txp {52*rfac}
rn vdd txn {52*rfac}
cp txp vss 60f
cn txn vss 60f
.ends ffe_driver

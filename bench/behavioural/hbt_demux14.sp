* hbt_demux14 behavioural stand-in, bench only
.subckt hbt_demux14 dp dn c2p c2n c4p c4n q0p q0n q1p q1n q2p q2n q3p q3n ib vcc gnd
rib ib gnd 6k
iload vcc gnd 3.2m
btrk2 trk2 gnd v=0.5*(1+tanh((v(c2p)-v(c2n))/0.02))
btrk4 trk4 gnd v=0.5*(1+tanh((v(c4p)-v(c4n))/0.02))

* 1:2 on the half-rate clock
cam am gnd 1p
bam gnd am i=0.125*((1-v(trk2))*(tanh((v(dp)-v(dn))/0.01)-v(am))+v(trk2)*(tanh(3*v(am)+0.003)-v(am)))
ca a gnd 1p
ba gnd a i=0.125*(v(trk2)*(tanh(3*v(am))-v(a))+(1-v(trk2))*(tanh(3*v(a)+0.003)-v(a)))
cbm bm gnd 1p
bbm gnd bm i=0.125*(v(trk2)*(tanh((v(dp)-v(dn))/0.01)-v(bm))+(1-v(trk2))*(tanh(3*v(bm)+0.003)-v(bm)))
cb b gnd 1p
bb gnd b i=0.125*((1-v(trk2))*(tanh(3*v(bm))-v(b))+v(trk2)*(tanh(3*v(b)+0.003)-v(b)))

* two 1:2 on the quarter-rate clock, late outputs retimed to the rising edge
carm arm gnd 1p
barm gnd arm i=0.125*((1-v(trk4))*(tanh(3*v(a))-v(arm))+v(trk4)*(tanh(3*v(arm)+0.003)-v(arm)))
car ar gnd 1p
bar gnd ar i=0.125*(v(trk4)*(tanh(3*v(arm))-v(ar))+(1-v(trk4))*(tanh(3*v(ar)+0.003)-v(ar)))
cafm afm gnd 1p
bafm gnd afm i=0.125*(v(trk4)*(tanh(3*v(a))-v(afm))+(1-v(trk4))*(tanh(3*v(afm)+0.003)-v(afm)))
caf af gnd 1p
baf gnd af i=0.125*((1-v(trk4))*(tanh(3*v(afm))-v(af))+v(trk4)*(tanh(3*v(af)+0.003)-v(af)))
cafr afr gnd 1p
bafr gnd afr i=0.125*(v(trk4)*(tanh(3*v(af))-v(afr))+(1-v(trk4))*(tanh(3*v(afr)+0.003)-v(afr)))
cbrm brm gnd 1p
bbrm gnd brm i=0.125*((1-v(trk4))*(tanh(3*v(b))-v(brm))+v(trk4)*(tanh(3*v(brm)+0.003)-v(brm)))
cbr br gnd 1p
bbr gnd br i=0.125*(v(trk4)*(tanh(3*v(brm))-v(br))+(1-v(trk4))*(tanh(3*v(br)+0.003)-v(br)))
cbfm bfm gnd 1p
bbfm gnd bfm i=0.125*(v(trk4)*(tanh(3*v(b))-v(bfm))+(1-v(trk4))*(tanh(3*v(bfm)+0.003)-v(bfm)))
cbf bf gnd 1p
bbf gnd bf i=0.125*((1-v(trk4))*(tanh(3*v(bfm))-v(bf))+v(trk4)*(tanh(3*v(bf)+0.003)-v(bf)))
cbfr bfr gnd 1p
bbfr gnd bfr i=0.125*(v(trk4)*(tanh(3*v(bf))-v(bfr))+(1-v(trk4))*(tanh(3*v(bfr)+0.003)-v(bfr)))

bq0p q0p gnd v=v(vcc)-0.2+0.15*v(ar)
bq0n q0n gnd v=v(vcc)-0.2-0.15*v(ar)
bq1p q1p gnd v=v(vcc)-0.2+0.15*v(br)
bq1n q1n gnd v=v(vcc)-0.2-0.15*v(br)
bq2p q2p gnd v=v(vcc)-0.2+0.15*v(afr)
bq2n q2n gnd v=v(vcc)-0.2-0.15*v(afr)
bq3p q3p gnd v=v(vcc)-0.2+0.15*v(bfr)
bq3n q3n gnd v=v(vcc)-0.2-0.15*v(bfr)
.ends hbt_demux14

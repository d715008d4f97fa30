* cmos_demux14 behavioural stand-in, bench only
.subckt cmos_demux14 d ck clk312 q0 q1 q2 q3 vdd gnd
iload vdd gnd 1.25m
btrk trk gnd v=0.5*(1+tanh((v(ck)-0.6)/0.05))
btrkw trkw gnd v=0.5*(1+tanh((v(clk312)-0.6)/0.05))

* shift register on the falling clock, mid-bit of the input
cs0m s0m gnd 1p
bs0m gnd s0m i=0.125*(v(trk)*(tanh((v(d)-0.6)/0.05)-v(s0m))+(1-v(trk))*(tanh(3*v(s0m)+0.003)-v(s0m)))
cs0 s0 gnd 1p
bs0 gnd s0 i=0.125*((1-v(trk))*(tanh(3*v(s0m))-v(s0))+v(trk)*(tanh(3*v(s0)+0.003)-v(s0)))
cs1m s1m gnd 1p
bs1m gnd s1m i=0.125*(v(trk)*(tanh(3*v(s0))-v(s1m))+(1-v(trk))*(tanh(3*v(s1m)+0.003)-v(s1m)))
cs1 s1 gnd 1p
bs1 gnd s1 i=0.125*((1-v(trk))*(tanh(3*v(s1m))-v(s1))+v(trk)*(tanh(3*v(s1)+0.003)-v(s1)))
cs2m s2m gnd 1p
bs2m gnd s2m i=0.125*(v(trk)*(tanh(3*v(s1))-v(s2m))+(1-v(trk))*(tanh(3*v(s2m)+0.003)-v(s2m)))
cs2 s2 gnd 1p
bs2 gnd s2 i=0.125*((1-v(trk))*(tanh(3*v(s2m))-v(s2))+v(trk)*(tanh(3*v(s2)+0.003)-v(s2)))
cs3m s3m gnd 1p
bs3m gnd s3m i=0.125*(v(trk)*(tanh(3*v(s2))-v(s3m))+(1-v(trk))*(tanh(3*v(s3m)+0.003)-v(s3m)))
cs3 s3 gnd 1p
bs3 gnd s3 i=0.125*((1-v(trk))*(tanh(3*v(s3m))-v(s3))+v(trk)*(tanh(3*v(s3)+0.003)-v(s3)))

* word register, oldest bit on q0
cw0m w0m gnd 1p
bw0m gnd w0m i=0.125*((1-v(trkw))*(tanh(3*v(s3))-v(w0m))+v(trkw)*(tanh(3*v(w0m)+0.003)-v(w0m)))
cw0 w0 gnd 1p
bw0 gnd w0 i=0.125*(v(trkw)*(tanh(3*v(w0m))-v(w0))+(1-v(trkw))*(tanh(3*v(w0)+0.003)-v(w0)))
cw1m w1m gnd 1p
bw1m gnd w1m i=0.125*((1-v(trkw))*(tanh(3*v(s2))-v(w1m))+v(trkw)*(tanh(3*v(w1m)+0.003)-v(w1m)))
cw1 w1 gnd 1p
bw1 gnd w1 i=0.125*(v(trkw)*(tanh(3*v(w1m))-v(w1))+(1-v(trkw))*(tanh(3*v(w1)+0.003)-v(w1)))
cw2m w2m gnd 1p
bw2m gnd w2m i=0.125*((1-v(trkw))*(tanh(3*v(s1))-v(w2m))+v(trkw)*(tanh(3*v(w2m)+0.003)-v(w2m)))
cw2 w2 gnd 1p
bw2 gnd w2 i=0.125*(v(trkw)*(tanh(3*v(w2m))-v(w2))+(1-v(trkw))*(tanh(3*v(w2)+0.003)-v(w2)))
cw3m w3m gnd 1p
bw3m gnd w3m i=0.125*((1-v(trkw))*(tanh(3*v(s0))-v(w3m))+v(trkw)*(tanh(3*v(w3m)+0.003)-v(w3m)))
cw3 w3 gnd 1p
bw3 gnd w3 i=0.125*(v(trkw)*(tanh(3*v(w3m))-v(w3))+(1-v(trkw))*(tanh(3*v(w3)+0.003)-v(w3)))

bq0 q0 gnd v=v(vdd)*(0.5+0.5*v(w0))
bq1 q1 gnd v=v(vdd)*(0.5+0.5*v(w1))
bq2 q2 gnd v=v(vdd)*(0.5+0.5*v(w2))
bq3 q3 gnd v=v(vdd)*(0.5+0.5*v(w3))
.ends cmos_demux14

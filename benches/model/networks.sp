* ----------------------------------------------------------------------------
* networks.sp
* Matching networks, line and embedding branches for the model
* ----------------------------------------------------------------------------
.include spice/embedding.spice

* ----------------------------------------------------------------------------
* Blocks, each on its own ports
* ----------------------------------------------------------------------------

* The blocks share no node but ground, so the two ac runs below give each
* its own S-matrix. The feed pins are at ground, where the amplifier has
* its collector and base decoupling.
xmin  port1  port2  0 0 match_in
xm12  port3  port4  0 0 match_12
xm23  port5  port6  0 0 match_23
xm3o  port7  port8  0 0 match_3o
xmout port9  port10 0 0 match_out
xline port11 port12 0   line len=20

* embedding branches, one-ports to ground
xlp_rfba port13 0 ind_q15 l={lp_rfba}
llead_rf port14 ls_rfba_top {lead_rfba}
xls_rfba ls_rfba_top 0 ind_q15 l={ls_rfba}
xlp_ce   port15 0 ind_q15 l={lp_ce}
llead_ce port16 0 {lead_ce}

* ----------------------------------------------------------------------------
* Ports, 50 ohm
* ----------------------------------------------------------------------------

* run 1 drives the first port of every block, run 2 the second
vdrive1  s1  0 dc 0 ac 1
vdrive2  s2  0 dc 0 ac 0
vdrive3  s3  0 dc 0 ac 1
vdrive4  s4  0 dc 0 ac 0
vdrive5  s5  0 dc 0 ac 1
vdrive6  s6  0 dc 0 ac 0
vdrive7  s7  0 dc 0 ac 1
vdrive8  s8  0 dc 0 ac 0
vdrive9  s9  0 dc 0 ac 1
vdrive10 s10 0 dc 0 ac 0
vdrive11 s11 0 dc 0 ac 1
vdrive12 s12 0 dc 0 ac 0
vdrive13 s13 0 dc 0 ac 1
vdrive14 s14 0 dc 0 ac 1
vdrive15 s15 0 dc 0 ac 1
vdrive16 s16 0 dc 0 ac 1

rport1  s1  port1  50
rport2  s2  port2  50
rport3  s3  port3  50
rport4  s4  port4  50
rport5  s5  port5  50
rport6  s6  port6  50
rport7  s7  port7  50
rport8  s8  port8  50
rport9  s9  port9  50
rport10 s10 port10 50
rport11 s11 port11 50
rport12 s12 port12 50
rport13 s13 port13 50
rport14 s14 port14 50
rport15 s15 port15 50
rport16 s16 port16 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 300 1e9 300e9
wrdata networks_run1.txt v(port1) v(port2) v(port3) v(port4) v(port5) v(port6) v(port7) v(port8) v(port9) v(port10) v(port11) v(port12) v(port13) v(port14) v(port15) v(port16)

alter vdrive1  acmag = 0
alter vdrive3  acmag = 0
alter vdrive5  acmag = 0
alter vdrive7  acmag = 0
alter vdrive9  acmag = 0
alter vdrive11 acmag = 0
alter vdrive13 acmag = 0
alter vdrive14 acmag = 0
alter vdrive15 acmag = 0
alter vdrive16 acmag = 0
alter vdrive2  acmag = 1
alter vdrive4  acmag = 1
alter vdrive6  acmag = 1
alter vdrive8  acmag = 1
alter vdrive10 acmag = 1
alter vdrive12 acmag = 1
ac lin 300 1e9 300e9
wrdata networks_run2.txt v(port1) v(port2) v(port3) v(port4) v(port5) v(port6) v(port7) v(port8) v(port9) v(port10) v(port11) v(port12) v(port13) v(port14) v(port15) v(port16)
.endc

* StrongARM sampler with a held SR output
.subckt sampler inp inn clk outp outn xp xn vdd vss

* integrating stage
Ntail tail clk vss vss nmos_lvt l=20n nfin=16 $ twice the pair, so the tail drop stays small at ss
Ninp xp inp tail vss nmos_lvt l=20n nfin=8 $ more gm would cut the trim DAC's reach (range goes as 1/gm)
Ninn xn inn tail vss nmos_lvt l=20n nfin=8 $ matches Ninp

* regenerative pair
Nra ra rb xp vss nmos_slvt l=20n nfin=4 $ slvt: regeneration starts at a smaller drop of xp/xn
Nrb rb ra xn vss nmos_slvt l=20n nfin=4 $ matches Nra
Npra ra rb vdd vdd pmos_slvt l=20n nfin=3 $ pulls the losing side back up within the cycle
Nprb rb ra vdd vdd pmos_slvt l=20n nfin=3 $ matches Npra

* precharge
Npqa ra clk vdd vdd pmos_lvt l=20n nfin=2 $ restores ra in under 20 ps at ss
Npqb rb clk vdd vdd pmos_lvt l=20n nfin=2 $ matches Npqa
Npxp xp clk vdd vdd pmos_lvt l=20n nfin=1 $ smallest: its drain adds to the integrating cap
Npxn xn clk vdd vdd pmos_lvt l=20n nfin=1 $ matches Npxp

* buffers
* ra and rb drive only these inverters. A latch gate on ra loads it differently in each latch
* state, which gave about 1 mV of decision memory at ss.
Nbp sp ra vss vss nmos_slvt l=20n nfin=2 $ small load on ra, enough to drive the set device
Npbp sp ra vdd vdd pmos_slvt l=20n nfin=2 $ fast rise of sp
Nbn sn rb vss vss nmos_slvt l=20n nfin=2 $ matches Nbp
Npbn sn rb vdd vdd pmos_slvt l=20n nfin=2 $ matches Npbp

* SR latch, set and reset by pull-down
Nssn outn sp vss vss nmos_slvt l=20n nfin=6 $ twice the keeper pull-up it must overpower
Nssp outp sn vss vss nmos_slvt l=20n nfin=6 $ matches Nssn
Nkp outp outn vss vss nmos_lvt l=20n nfin=1 $ weak hold of a low output
Npkp outp outn vdd vdd pmos_slvt l=20n nfin=3 $ drives the rising output into about 1 fF
Nkn outn outp vss vss nmos_lvt l=20n nfin=1 $ matches Nkp
Npkn outn outp vdd vdd pmos_slvt l=20n nfin=3 $ matches Npkp

* wire loads
Cw1 tail vss {1f*cscale*wire_scale} $ wire and the diffusion of 32 fins, which the models leave out; ngspice stops at ff with less
Cw2 xp vss {0.15f*cscale*wire_scale}
Cw3 xn vss {0.15f*cscale*wire_scale}
Cw4 ra vss {0.15f*cscale*wire_scale}
Cw5 rb vss {0.15f*cscale*wire_scale}
Cw6 sp vss {0.15f*cscale*wire_scale}
Cw7 sn vss {0.15f*cscale*wire_scale}
.ends

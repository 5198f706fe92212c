* StrongARM sampler with a held SR output
.subckt sampler inp inn clk outp outn xp xn vdd vss

* integrating stage
Ntail tail clk vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} psej={32*fin_perimeter} adej={32*fin_area} pdej={32*fin_perimeter} $ twice the pair, so the tail drop stays small at ss
Ninp xp inp tail vss nmos_lvt l=20n nfin=16 asej={16*fin_area} psej={16*fin_perimeter} adej={16*fin_area} pdej={16*fin_perimeter} $ twice the minimum: the gain ahead of the latch halves the latch's share of the offset
Ninn xn inn tail vss nmos_lvt l=20n nfin=16 asej={16*fin_area} psej={16*fin_perimeter} adej={16*fin_area} pdej={16*fin_perimeter} $ matches Ninp

* regenerative pair
Nra ra rb xp vss nmos_slvt l=20n nfin=24 asej={24*fin_area} psej={24*fin_perimeter} adej={24*fin_area} pdej={24*fin_perimeter} $ slvt: regeneration starts at a smaller drop of xp/xn; its threshold reaches the input about one to one, so it is wide
Nrb rb ra xn vss nmos_slvt l=20n nfin=24 asej={24*fin_area} psej={24*fin_perimeter} adej={24*fin_area} pdej={24*fin_perimeter} $ matches Nra
Npra ra rb vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} psej={6*fin_perimeter} adej={6*fin_area} pdej={6*fin_perimeter} $ pulls the losing side back up within the cycle, wide for its mismatch (0.16 of it reaches the input)
Nprb rb ra vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} psej={6*fin_perimeter} adej={6*fin_area} pdej={6*fin_perimeter} $ matches Npra

* precharge
Npqa ra clk vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} psej={8*fin_perimeter} adej={8*fin_area} pdej={8*fin_perimeter} $ restores the 24-fin latch's ra within the half cycle at ss, 2 fins left it unresolved
Npqb rb clk vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} psej={8*fin_perimeter} adej={8*fin_area} pdej={8*fin_perimeter} $ matches Npqa
* xp and xn must reach vdd within the half cycle at ss. With one fin they ended about 40 mV low
* and 9 mV apart by the previous decision, which read as 2.8 mV of decision memory. Two fins
* served the 8-fin pair. With the 16-fin pair and the 24-fin latch, four fins here and on ra/rb
* left the trim steps near code 5 at 1.49 and 2.71 mV (ss), and eight keep them within 1.55 to 1.61.
Npxp xp clk vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} psej={8*fin_perimeter} adej={8*fin_area} pdej={8*fin_perimeter} $ scaled with the pair and the latch
Npxn xn clk vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} psej={8*fin_perimeter} adej={8*fin_area} pdej={8*fin_perimeter} $ matches Npxp

* buffers
* ra and rb drive only these inverters. A latch gate on ra loads it differently in each latch
* state, which gave about 1 mV of decision memory at ss.
Nbp sp ra vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ small load on ra, enough to drive the set device
Npbp sp ra vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ fast rise of sp
Nbn sn rb vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ matches Nbp
Npbn sn rb vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ matches Npbp

* SR latch, set and reset by pull-down
Nssn outn sp vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} psej={6*fin_perimeter} adej={6*fin_area} pdej={6*fin_perimeter} $ twice the keeper pull-up it must overpower
Nssp outp sn vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} psej={6*fin_perimeter} adej={6*fin_area} pdej={6*fin_perimeter} $ matches Nssn
Nkp outp outn vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ weak hold of a low output
Npkp outp outn vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} psej={3*fin_perimeter} adej={3*fin_area} pdej={3*fin_perimeter} $ drives the rising output into about 1 fF
Nkn outn outp vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ matches Nkp
Npkn outn outp vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} psej={3*fin_perimeter} adej={3*fin_area} pdej={3*fin_perimeter} $ matches Npkp

* wire loads
* The tail's diffusion comes from the junctions now. The 1 fF stays because the trim DAC's
* auxiliary tail carries the same, and the trim gain rests on the two tails matching: 0.15 fF
* here alone moved the threshold at code 60 from 42.9 to 37.6 mV at ss.
Cw1 tail vss {1f*cscale*wire_scale}
Cw2 xp vss {0.15f*cscale*wire_scale}
Cw3 xn vss {0.15f*cscale*wire_scale}
Cw4 ra vss {0.15f*cscale*wire_scale}
Cw5 rb vss {0.15f*cscale*wire_scale}
Cw6 sp vss {0.15f*cscale*wire_scale}
Cw7 sn vss {0.15f*cscale*wire_scale}
.ends

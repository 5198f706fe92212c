* Source and drain junction of one fin, single-finger device (ASAP7 design rule manual, sections
* 3.3 FIN and 3.4 GATE design rules: FIN.S.1 fin pitch 27 nm, GATE.S.1 gate pitch 54 nm, GATE.W.1
* gate 20 nm, so 34 nm of diffusion between two gates; 3.5 Active, ACTIVE.W.2 27 nm a fin).
* Area: one fin pitch of active by the 34 nm between two gates.
* Perimeter: the fin pitch along each of the two gates that bound the diffusion. The kit's cards
* give no gate-edge junction (cjswgs = 0), so those edges are carried here; the two 34 nm ends of
* each diffusion belong to no fin and are left out.
* A series node shared by two stacked devices is counted once, on the lower device's drain.
.param fin_area=9.18e-16
.param fin_perimeter=5.4e-8

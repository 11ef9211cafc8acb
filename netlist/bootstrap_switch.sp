* bootstrapped NMOS sampling switch, conducts IN to OUT while CK is high
.subckt bootstrap_switch IN OUT CK CKB VDD VSS

* boost capacitor
* 0.94 pF against about 0.45 nA of leakage at fast_hot (mostly gate tunnelling of the
* switch and the pull-down stack) gives 13 mV of droop in 26 us
XCboost top bottom cap_cmim w=25u l=25u

* CK low: charge the capacitor to VDD and hold the gate at VSS
* bottom plate to VSS; any small device will do within a hold phase
XMdischarge bottom CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* long and narrow, since it sees VGS = 0 and up to 0.9 V while tracking; it still
* recharges the capacitor within the 1.6 us of a scan hold phase
XMcharge VDD gate top top sg13_lv_pmos w=0.3u l=1u ng=1
* cascode, so the off pair never sees more than VDD
XMcascode gate VDD off VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* The lv NMOS leaks less at minimum length than long (3 nA/um against 13 nA/um at L 0.5u,
* VGS 0 and VDS 1 V at fast_hot), and two in series leak less again. The pair must
* still overcome XMconnect when the hold phase starts.
XMoff off CKB stack VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMoffstack stack CKB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1

* CK high: lift the capacitor onto IN and connect its top to the gate
* Slow on purpose: the gate boosts over a few nanoseconds, so the plate has followed IN before the
* gate is fully up. At a full-scale swap the gate-drain voltage of the switch then peaks at 1.28 V
* at fast_hot; a 0.3u by 0.26u device boosted the gate in 0.3 ns and it peaked at 1.59 V, against
* the 1.6 V of VGD_MAX in the kit's model cards.
XMconnect gate control top top sg13_lv_pmos w=0.15u l=2u ng=1
* weak on purpose: XMstart must overcome it when tracking starts, and it leaks 40 pA
XMrelease control gate top top sg13_lv_pmos w=0.15u l=1u ng=1
XMstart control CK bottom VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* Holds XMconnect on once the gate is up. XMstart alone loses its drive as the bottom plate rises
* towards IN, so with the slow XMconnect at slow_cold and 0.825 V in, the control node rose back to
* the top plate and left the gate boosted to only 1.27 V, short of IN by half a volt of VGS.
XMhold control gate bottom VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* only drives the boost capacitor; small for low gate tunnelling
XMfollow IN gate bottom VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* sampling switch
* VGS of 1.07 V even at slow_cold (250 uA/um at 1.08 V, gmid_nmos_slow_cold): 7 Cu
* through 1 kOhm settle to 0.1 mV in 20 ns
XMswitch IN gate OUT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* wire loads: the gate runs to the switch at the array, the plates of the boost capacitor stay local
XWgate gate VSS cparasitic c=5f
XWtop top VSS cparasitic c=3f
XWbottom bottom VSS cparasitic c=3f
.ends

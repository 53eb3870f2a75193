Quad on-resistance at the steady on level
* Switch M1 (RFP to SUMP) is held on with its gate at VG0 plus the steady LO
* swing, VG0 = VCM + VT + 0.3 V and the swing 0.88 V, so the gate sits 1.18 V
* above the threshold at every corner. VT is found first, as the bias block's
* replica does, at 100 nA x W/L with the source at VCM and 0.1 V across it.
* The channel is held at VCM (1.3 V) and the on-resistance is taken from
* +-20 mV across the switch.

Vcm vcm 0 1.3
Vsump sump vcm 0
Vsumn sumn vcm 0
Vrfn rfn vcm 0
Vrfp rfp vcm 0.1
Vgp vgp 0 2.5
Vgn vgn 0 0
Vlop lop 0 0
Vlon lon 0 0
Xdut rfp rfn sump sumn lop lon vgp vgn 0 quad

.control
dc Vgp 0.3 3.3 0.002
let id = -i(vrfp)
* Take W/L from the switch width in cells/quad.spice
let ivt = 100n*300/0.45
meas dc vg_vt find v(vgp) when id=ivt
let vt = vg_vt - 1.3
let on_level = vg_vt + 0.3 + 0.88
echo "quad_vt_v = $&vt"
echo "quad_on_gate_v = $&on_level"

alter Vgp dc = $&on_level
alter Vrfp dc = 0.02
op
let i_up = -i(vrfp)
set current_up = $&i_up
alter Vrfp dc = -0.02
op
let i_down = -i(vrfp)
let ron = 0.04/($current_up - i_down)
echo "quad_ron_ohm = $&ron"
.include "$ROOT/benches/cost.spi"
.endc

.end

Switch on-resistance for the model
* Switch M1 (RFP to SUMP) is held on at the gate's high level in the mixer,
* which the model bench passes in as gate_on. Its channel is swept across
* VCM with +-10 mV across it, and the other three switches are held off.

.param gate_on = 3
.param vds = 0.01

Vchannel sump 0 1.3
Vds rfp sump {vds}
Vrfn rfn sump 0
Vsumn sumn sump 0
Vgp vgp 0 {gate_on}
Vgn vgn 0 0
Vlop lop 0 0
Vlon lon 0 0
Xdut rfp rfn sump sumn lop lon vgp vgn 0 quad

.control
set wr_singlescale
set wr_vecnames

* Sweep the channel both ways across the switch
dc Vchannel 0.6 2.0 0.01
let i_forward = -i(Vds)
alterparam vds = -0.01
.include "$ROOT/benches/reset.spi"
dc Vchannel 0.6 2.0 0.01
let i_reverse = -i(Vds)
let channel = v(sump)
let ron = 0.02/(dc1.i_forward - i_reverse)
wrdata quad_ron.txt ron
.include "$ROOT/benches/cost.spi"
.endc
.end

* quad for the model: switch Ron against the common mode, node capacitances
* model/blocks.py fills in the fields between at signs and runs the deck.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/cuniq.spice
.include @ROOT@/spice/bias.spice
.option num_threads=1

.param vcm=0.30

* The whole receiver, placed before any other kit device: mismatch draws go by the order
* of the devices, so this quad is the one that the rx run of the same seed draws.
* Clocks low and RST high hold the LO chain still.
vsup vdd 0 dc {vdd}
vckp ckp 0 dc 0
vckn ckn 0 dc 0
vrst rst 0 dc {vdd}
vibias ibs 0 dc {vdd}
ibias ibs ibias {ibias_ref}
xdut ckp ckn rst rfp rfn oip oin oqp oqn ibias vdd 0 cuniq
cloip oip 0 2p
cloin oin 0 2p
cloqp oqp 0 2p
cloqn oqn 0 2p

* LOB levels forced over the phase generator's drivers: high turns the path off
vl1 xdut.lob1 0 dc {vdd}
vl2 xdut.lob2 0 dc {vdd}
vl3 xdut.lob3 0 dc {vdd}
vl4 xdut.lob4 0 dc {vdd}

* every signal node held at the common mode; the AC analyses drive one
* node at a time and read the currents of all six
vrfp rfp 0 dc {vcm} ac 0
vrfn rfn 0 dc {vcm} ac 0
vbip xdut.bip 0 dc {vcm} ac 0
vbin xdut.bin 0 dc {vcm} ac 0
vbqp xdut.bqp 0 dc {vcm} ac 0
vbqn xdut.bqn 0 dc {vcm} ac 0

.control
set num_threads=1
set nodes = ( rfp rfn bip bin bqp bqn )
op
let vdds = v(vdd)
set vdds = "$&vdds"

* Ron: one path on, 1 kHz drive on both RF nodes; each RF node meets only
* its own closed switch, so its admittance is that switch. The share of the
* RF current that returns through the expected baseband node checks the
* path map (path 1 RFP-BIP and RFN-BIN, 2 RFP-BQN and RFN-BQP, 3 RFP-BIN
* and RFN-BIP, 4 RFP-BQP and RFN-BQN).
set bbp = ( bip bqn bin bqp )
set bbn = ( bin bqp bip bqn )
alter vrfp acmag=1
alter vrfn acmag=1
foreach vc @VCMS@
  foreach s $nodes
    alter v{$s} dc=$vc
  end
  foreach k 1 2 3 4
    alter vl{$k} dc=0
    ac lin 1 1k 1k
    let ronp = real(-1/i(vrfp))
    let ronn = real(-1/i(vrfn))
    echo "ron_{$k}p_{$vc} = $&ronp"
    echo "ron_{$k}n_{$vc} = $&ronn"
    set bp = $bbp[$k]
    set bn = $bbn[$k]
    let mapp = real(i(v{$bp})/i(vrfp))
    let mapn = real(i(v{$bn})/i(vrfn))
    echo "map_{$k}p_{$vc} = $&mapp"
    echo "map_{$k}n_{$vc} = $&mapn"
    alter vl{$k} dc=$vdds
  end
end
alter vrfp acmag=0
alter vrfn acmag=0

* capacitance matrix at f_lo, every path off and the signal nodes at 0.30 V
foreach s $nodes
  alter v{$s} dc=0.30
end
foreach a $nodes
  alter v{$a} acmag=1
  ac lin 1 402e6 402e6
  foreach b $nodes
    let cab = -imag(i(v{$b}))/(2*pi*402e6)
    echo "c_{$b}_{$a} = $&cab"
  end
  alter v{$a} acmag=0
end
echo "quad_done = 1"
.endc
.end

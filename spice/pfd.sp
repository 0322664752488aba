* pfd
.subckt pfd ref fb en up upb dn dnb vdd vss

* ref flop
Nmpra1 ra1 ref vdd vdd pmos_lvt l=20n nfin=1 $ arms while ref is low, has half a period
Nmpra2 rarm rst ra1 vdd pmos_lvt l=20n nfin=1 $ arm cut during reset
Nmnra rarm rst vss vss nmos_slvt l=20n nfin=2 $ clears arm ahead of the state pull-up
Nmnrs1 upn ref rs1 vss nmos_lvt l=20n nfin=2 $ edge path, sets the up delay
Nmnrs2 rs1 rarm vss vss nmos_lvt l=20n nfin=2 $ edge path, sets the up delay
Nmprs upn rstb vdd vdd pmos_slvt l=20n nfin=4 $ reset pull-up, overrides the keeper, wide for a short loop
Nmprk upn upi vdd vdd pmos_lvt l=40n nfin=1 $ weak keeper, holds state through long errors
Nmnrk upn upi vss vss nmos_lvt l=40n nfin=1 $ weak keeper
Nmpri upi upn vdd vdd pmos_lvt l=20n nfin=2 $ drives outputs, reset gate and keeper
Nmnri upi upn vss vss nmos_slvt l=20n nfin=4 $ drives outputs, reset gate and keeper, wide for a short loop

* fb flop
Nmpfa1 fa1 fb vdd vdd pmos_lvt l=20n nfin=1 $ mirror of the ref flop
Nmpfa2 farm rst fa1 vdd pmos_lvt l=20n nfin=1 $ mirror of the ref flop
Nmnfa farm rst vss vss nmos_slvt l=20n nfin=2 $ mirror of the ref flop
Nmnfs1 dnn fb fs1 vss nmos_lvt l=20n nfin=2 $ mirror of the ref flop
Nmnfs2 fs1 farm vss vss nmos_lvt l=20n nfin=2 $ mirror of the ref flop
Nmpfs dnn rstb vdd vdd pmos_slvt l=20n nfin=4 $ mirror of the ref flop
Nmpfk dnn dni vdd vdd pmos_lvt l=40n nfin=1 $ mirror of the ref flop
Nmnfk dnn dni vss vss nmos_lvt l=40n nfin=1 $ mirror of the ref flop
Nmpfi dni dnn vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the ref flop
Nmnfi dni dnn vss vss nmos_slvt l=20n nfin=4 $ mirror of the ref flop

* enable
* both flops are held reset while en is low, so a reference edge seen while the pump is
* parked can't leave a stale up state that pumps for a whole period at the close
Nmpe1 enb en vdd vdd pmos_lvt l=20n nfin=1 $ static input, minimum
Nmne1 enb en vss vss nmos_lvt l=20n nfin=1 $ static input, minimum

* reset path
* the reset delay is a resistor into the rst inverter's gate, because that rc spreads about
* 1.2 from ff to ss against 1.7 for gate delays. the gates left in the loop are wide slvt to
* keep their share of the width small.
Nmpn3 nx enb vdd vdd pmos_lvt l=20n nfin=2 $ enable header, twice the nand pull-up
Nmpn1 both_n upi nx vdd pmos_lvt l=20n nfin=1 $ nand of the two states
Nmpn2 both_n dni nx vdd pmos_lvt l=20n nfin=1 $ nand of the two states
Nmnn1 both_n upi nn1 vss nmos_slvt l=20n nfin=4 $ stack of two, wide for a short loop
Nmnn2 nn1 dni vss vss nmos_slvt l=20n nfin=4 $ stack of two, wide for a short loop
Nmnn3 both_n enb vss vss nmos_slvt l=20n nfin=1 $ disable pull-down, static
rdel both_n rd {38k*res_scale}
Nmpd3 rst rd vdd vdd pmos_slvt l=20n nfin=4 $ its gate and the wire load the delay resistor, drives both arm clears
Nmnd3 rst rd vss vss nmos_slvt l=20n nfin=4 $ its gate and the wire load the delay resistor, drives both arm clears
Nmpd4 rstb rst vdd vdd pmos_lvt l=20n nfin=4 $ drives both state pull-ups
Nmnd4 rstb rst vss vss nmos_slvt l=20n nfin=4 $ drives both state pull-ups

* up outputs, buffer against pass gate and inverter
Nmpu1 upx upi vdd vdd pmos_lvt l=20n nfin=2 $ first of two, matches the pass gate delay
Nmnu1 upx upi vss vss nmos_lvt l=20n nfin=2 $ first of two
Nmpu2 up upx vdd vdd pmos_lvt l=20n nfin=3 $ drives the pump switch gates
Nmnu2 up upx vss vss nmos_lvt l=20n nfin=3 $ drives the pump switch gates
Nmpu3 upt vss upi vdd pmos_lvt l=20n nfin=2 $ always on, delay match
Nmnu3 upt vdd upi vss nmos_lvt l=20n nfin=2 $ always on, delay match
Nmpu4 upb upt vdd vdd pmos_lvt l=20n nfin=3 $ drives the pump switch gates
Nmnu4 upb upt vss vss nmos_lvt l=20n nfin=3 $ drives the pump switch gates

* dn outputs
Nmpv1 dnx dni vdd vdd pmos_lvt l=20n nfin=2 $ same as the up outputs
Nmnv1 dnx dni vss vss nmos_lvt l=20n nfin=2 $ same as the up outputs
Nmpv2 dn dnx vdd vdd pmos_lvt l=20n nfin=3 $ same as the up outputs
Nmnv2 dn dnx vss vss nmos_lvt l=20n nfin=3 $ same as the up outputs
Nmpv3 dnt vss dni vdd pmos_lvt l=20n nfin=2 $ same as the up outputs
Nmnv3 dnt vdd dni vss nmos_lvt l=20n nfin=2 $ same as the up outputs
Nmpv4 dnb dnt vdd vdd pmos_lvt l=20n nfin=3 $ same as the up outputs
Nmnv4 dnb dnt vss vss nmos_lvt l=20n nfin=3 $ same as the up outputs

cw1 ra1 vss {0.15f*wire_scale}
cw2 rarm vss {0.15f*wire_scale}
cw3 rs1 vss {0.15f*wire_scale}
cw4 upn vss {0.15f*wire_scale}
cw5 upi vss {0.15f*wire_scale}
cw6 fa1 vss {0.15f*wire_scale}
cw7 farm vss {0.15f*wire_scale}
cw8 fs1 vss {0.15f*wire_scale}
cw9 dnn vss {0.15f*wire_scale}
cw10 dni vss {0.15f*wire_scale}
cw11 both_n vss {0.15f*wire_scale}
cw12 nn1 vss {0.15f*wire_scale}
cw13 rd vss {0.15f*wire_scale}
cw15 rst vss {0.15f*wire_scale}
cw16 rstb vss {0.15f*wire_scale}
cw17 upx vss {0.15f*wire_scale}
cw18 up vss {0.15f*wire_scale}
cw19 upt vss {0.15f*wire_scale}
cw20 upb vss {0.15f*wire_scale}
cw21 dnx vss {0.15f*wire_scale}
cw22 dn vss {0.15f*wire_scale}
cw23 dnt vss {0.15f*wire_scale}
cw24 dnb vss {0.15f*wire_scale}
cwe1 enb vss {0.15f*wire_scale}
cwe2 nx vss {0.15f*wire_scale}
.ends

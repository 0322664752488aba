* ring
.subckt ring vring p0 p45 p90 p135 p180 p225 p270 p315 band6 band5 band4 band3 band2 band1 band0 bandb6 bandb5 bandb4 bandb3 bandb2 bandb1 bandb0 vdd vss

* stage 0, crossed
Nmp00 p0 p135 vring vdd pmos_slvt l=20n nfin=256 $ sets the swing from vring at the tail current
Nmn00 p0 p135 vss vss nmos_slvt l=20n nfin=256 $ matched to the pmos edge
Nmp0180 p180 p315 vring vdd pmos_slvt l=20n nfin=256 $ sets the swing from vring at the tail current
Nmn0180 p180 p315 vss vss nmos_slvt l=20n nfin=256 $ matched to the pmos edge
Nkp00 p0 p180 vring vdd pmos_slvt l=20n nfin=86 $ keeper, a third of the driver holds the pair differential
Nkn00 p0 p180 vss vss nmos_slvt l=20n nfin=86 $ keeper, a third of the driver
Nkp0180 p180 p0 vring vdd pmos_slvt l=20n nfin=86 $ keeper, a third of the driver holds the pair differential
Nkn0180 p180 p0 vss vss nmos_slvt l=20n nfin=86 $ keeper, a third of the driver

* stage 1
Nmp145 p45 p180 vring vdd pmos_slvt l=20n nfin=256 $ sets the swing from vring at the tail current
Nmn145 p45 p180 vss vss nmos_slvt l=20n nfin=256 $ matched to the pmos edge
Nmp1225 p225 p0 vring vdd pmos_slvt l=20n nfin=256 $ sets the swing from vring at the tail current
Nmn1225 p225 p0 vss vss nmos_slvt l=20n nfin=256 $ matched to the pmos edge
Nkp145 p45 p225 vring vdd pmos_slvt l=20n nfin=86 $ keeper, a third of the driver holds the pair differential
Nkn145 p45 p225 vss vss nmos_slvt l=20n nfin=86 $ keeper, a third of the driver
Nkp1225 p225 p45 vring vdd pmos_slvt l=20n nfin=86 $ keeper, a third of the driver holds the pair differential
Nkn1225 p225 p45 vss vss nmos_slvt l=20n nfin=86 $ keeper, a third of the driver

* stage 2
Nmp290 p90 p225 vring vdd pmos_slvt l=20n nfin=256 $ sets the swing from vring at the tail current
Nmn290 p90 p225 vss vss nmos_slvt l=20n nfin=256 $ matched to the pmos edge
Nmp2270 p270 p45 vring vdd pmos_slvt l=20n nfin=256 $ sets the swing from vring at the tail current
Nmn2270 p270 p45 vss vss nmos_slvt l=20n nfin=256 $ matched to the pmos edge
Nkp290 p90 p270 vring vdd pmos_slvt l=20n nfin=86 $ keeper, a third of the driver holds the pair differential
Nkn290 p90 p270 vss vss nmos_slvt l=20n nfin=86 $ keeper, a third of the driver
Nkp2270 p270 p90 vring vdd pmos_slvt l=20n nfin=86 $ keeper, a third of the driver holds the pair differential
Nkn2270 p270 p90 vss vss nmos_slvt l=20n nfin=86 $ keeper, a third of the driver

* stage 3
Nmp3135 p135 p270 vring vdd pmos_slvt l=20n nfin=256 $ sets the swing from vring at the tail current
Nmn3135 p135 p270 vss vss nmos_slvt l=20n nfin=256 $ matched to the pmos edge
Nmp3315 p315 p90 vring vdd pmos_slvt l=20n nfin=256 $ sets the swing from vring at the tail current
Nmn3315 p315 p90 vss vss nmos_slvt l=20n nfin=256 $ matched to the pmos edge
Nkp3135 p135 p315 vring vdd pmos_slvt l=20n nfin=86 $ keeper, a third of the driver holds the pair differential
Nkn3135 p135 p315 vss vss nmos_slvt l=20n nfin=86 $ keeper, a third of the driver
Nkp3315 p315 p135 vring vdd pmos_slvt l=20n nfin=86 $ keeper, a third of the driver holds the pair differential
Nkn3315 p315 p135 vss vss nmos_slvt l=20n nfin=86 $ keeper, a third of the driver

* band capacitors, band i switches c i in
xc0b0 p0 band0 bandb0 vdd vss bandcap c=24.0f
xc0b1 p0 band1 bandb1 vdd vss bandcap c=25.1f
xc0b2 p0 band2 bandb2 vdd vss bandcap c=25.9f
xc0b3 p0 band3 bandb3 vdd vss bandcap c=27.2f
xc0b4 p0 band4 bandb4 vdd vss bandcap c=29.1f
xc0b5 p0 band5 bandb5 vdd vss bandcap c=31.0f
xc0b6 p0 band6 bandb6 vdd vss bandcap c=33.9f
xc45b0 p45 band0 bandb0 vdd vss bandcap c=24.0f
xc45b1 p45 band1 bandb1 vdd vss bandcap c=25.1f
xc45b2 p45 band2 bandb2 vdd vss bandcap c=25.9f
xc45b3 p45 band3 bandb3 vdd vss bandcap c=27.2f
xc45b4 p45 band4 bandb4 vdd vss bandcap c=29.1f
xc45b5 p45 band5 bandb5 vdd vss bandcap c=31.0f
xc45b6 p45 band6 bandb6 vdd vss bandcap c=33.9f
xc90b0 p90 band0 bandb0 vdd vss bandcap c=24.0f
xc90b1 p90 band1 bandb1 vdd vss bandcap c=25.1f
xc90b2 p90 band2 bandb2 vdd vss bandcap c=25.9f
xc90b3 p90 band3 bandb3 vdd vss bandcap c=27.2f
xc90b4 p90 band4 bandb4 vdd vss bandcap c=29.1f
xc90b5 p90 band5 bandb5 vdd vss bandcap c=31.0f
xc90b6 p90 band6 bandb6 vdd vss bandcap c=33.9f
xc135b0 p135 band0 bandb0 vdd vss bandcap c=24.0f
xc135b1 p135 band1 bandb1 vdd vss bandcap c=25.1f
xc135b2 p135 band2 bandb2 vdd vss bandcap c=25.9f
xc135b3 p135 band3 bandb3 vdd vss bandcap c=27.2f
xc135b4 p135 band4 bandb4 vdd vss bandcap c=29.1f
xc135b5 p135 band5 bandb5 vdd vss bandcap c=31.0f
xc135b6 p135 band6 bandb6 vdd vss bandcap c=33.9f
xc180b0 p180 band0 bandb0 vdd vss bandcap c=24.0f
xc180b1 p180 band1 bandb1 vdd vss bandcap c=25.1f
xc180b2 p180 band2 bandb2 vdd vss bandcap c=25.9f
xc180b3 p180 band3 bandb3 vdd vss bandcap c=27.2f
xc180b4 p180 band4 bandb4 vdd vss bandcap c=29.1f
xc180b5 p180 band5 bandb5 vdd vss bandcap c=31.0f
xc180b6 p180 band6 bandb6 vdd vss bandcap c=33.9f
xc225b0 p225 band0 bandb0 vdd vss bandcap c=24.0f
xc225b1 p225 band1 bandb1 vdd vss bandcap c=25.1f
xc225b2 p225 band2 bandb2 vdd vss bandcap c=25.9f
xc225b3 p225 band3 bandb3 vdd vss bandcap c=27.2f
xc225b4 p225 band4 bandb4 vdd vss bandcap c=29.1f
xc225b5 p225 band5 bandb5 vdd vss bandcap c=31.0f
xc225b6 p225 band6 bandb6 vdd vss bandcap c=33.9f
xc270b0 p270 band0 bandb0 vdd vss bandcap c=24.0f
xc270b1 p270 band1 bandb1 vdd vss bandcap c=25.1f
xc270b2 p270 band2 bandb2 vdd vss bandcap c=25.9f
xc270b3 p270 band3 bandb3 vdd vss bandcap c=27.2f
xc270b4 p270 band4 bandb4 vdd vss bandcap c=29.1f
xc270b5 p270 band5 bandb5 vdd vss bandcap c=31.0f
xc270b6 p270 band6 bandb6 vdd vss bandcap c=33.9f
xc315b0 p315 band0 bandb0 vdd vss bandcap c=24.0f
xc315b1 p315 band1 bandb1 vdd vss bandcap c=25.1f
xc315b2 p315 band2 bandb2 vdd vss bandcap c=25.9f
xc315b3 p315 band3 bandb3 vdd vss bandcap c=27.2f
xc315b4 p315 band4 bandb4 vdd vss bandcap c=29.1f
xc315b5 p315 band5 bandb5 vdd vss bandcap c=31.0f
xc315b6 p315 band6 bandb6 vdd vss bandcap c=33.9f

* base load
* the buffers' wide first stage adds about 9.9 ff a node, taken out of this load
cn0 p0 vss {135.1f*cap_scale}
cn45 p45 vss {135.1f*cap_scale}
cn90 p90 vss {135.1f*cap_scale}
cn135 p135 vss {135.1f*cap_scale}
cn180 p180 vss {135.1f*cap_scale}
cn225 p225 vss {135.1f*cap_scale}
cn270 p270 vss {135.1f*cap_scale}
cn315 p315 vss {135.1f*cap_scale}

* wire loads
cw1 p0 vss {0.15f*wire_scale}
cw2 p45 vss {0.15f*wire_scale}
cw3 p90 vss {0.15f*wire_scale}
cw4 p135 vss {0.15f*wire_scale}
cw5 p180 vss {0.15f*wire_scale}
cw6 p225 vss {0.15f*wire_scale}
cw7 p270 vss {0.15f*wire_scale}
cw8 p315 vss {0.15f*wire_scale}
.ends

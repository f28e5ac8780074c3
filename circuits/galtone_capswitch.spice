* Switched bit of a capacitor bank: its two units' free plates joined to the opposite side while on
* W 4 / 8 transmission gates, for Ron C well under 1% of the 100 kHz integrator phase; each device
* two fingers as drawn
.subckt galtone_capswitch p n a b on off vdd vss
XMNA a on n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA a off n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB b on p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB b off p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* ---------------------------------------------------------------------------
* subtractor.spice  16:1 PMOS mean mirror
* ---------------------------------------------------------------------------

.subckt spot_subtractor mean diff0 diff1 diff2 diff3 diff4 diff5 diff6 diff7 diff8 diff9 diff10 diff11 diff12 diff13 diff14 diff15 vdd vss

* Every unit is two 2/4 halves, drawn point-symmetric about the array
* centre so that each output shares the mean diode's centroid. The two
* halves of a unit hold the 16 um^2 of one 4/4, so sigma(Vt) stays near
* 1.5 mV: each mean copy holds about 4% in weak inversion and 1% near the
* top of the range.

* mean diode, sixteen units in halves
xmd0   mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1   mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2   mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3   mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd4   mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd5   mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd6   mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd7   mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd8   mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd9   mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd10  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd11  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd12  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd13  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd14  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd15  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd16  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd17  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd18  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd19  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd20  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd21  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd22  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd23  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd24  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd25  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd26  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd27  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd28  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd29  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd30  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd31  mean   mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one unit into each difference node, in halves
xmo0a  diff0  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo0b  diff0  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo1a  diff1  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo1b  diff1  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2a  diff2  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2b  diff2  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo3a  diff3  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo3b  diff3  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo4a  diff4  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo4b  diff4  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo5a  diff5  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo5b  diff5  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo6a  diff6  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo6b  diff6  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo7a  diff7  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo7b  diff7  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo8a  diff8  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo8b  diff8  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo9a  diff9  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo9b  diff9  mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo10a diff10 mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo10b diff10 mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo11a diff11 mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo11b diff11 mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo12a diff12 mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo12b diff12 mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo13a diff13 mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo13b diff13 mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo14a diff14 mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo14b diff14 mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo15a diff15 mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo15b diff15 mean  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends spot_subtractor

* ============================================================================
* remlim.spice              REMLIM top level
* ============================================================================

* The leaf blocks come from their own files (remlim_bias, remlim_replica,
* remlim_front, remlim_gain, remlim_buffer, remlim_offset).
.subckt remlim vdd vss inp inn outp outn fast quarter acq

xbias   vdd vss vtail nbias rout rtail gtail vtin remlim_bias
xrep    vdd vss vtail fast quarter rout rtail remlim_replica

xfront  vdd vss inp inn s1p s1n corp corn vtail vtin gtail nbias fast quarter remlim_front

* routes between the bias and the front's tail rows, estimated
cwti    vtin  vss 20f
cwgt    gtail vss 20f

* untapered: at 24 um a stage input is already close to the 50 fF load
* route from the drawn front's outputs to gain stage 2: the front extracts
* its own output wiring (about 5.5 fF a side), and the rest of a drawn
* interstage node (about 10.5 fF) is estimated here
cw1p    s1p vss 5f
cw1n    s1n vss 5f

xgain2  vdd vss s1p s1n s2p s2n vtail fast quarter remlim_gain w=24
xgain3  vdd vss s2p s2n s3p s3n vtail fast quarter remlim_gain w=24
xgain4  vdd vss s3p s3n s4p s4n vtail fast quarter remlim_gain w=24
xbuffer vdd vss s4p s4n outp outn vtail fast quarter remlim_buffer w=24

xoffset vdd vss outp outn corp corn nbias fast quarter acq remlim_offset

.ends remlim

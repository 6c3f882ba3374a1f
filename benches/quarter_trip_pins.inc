* ============================================================================
* quarter_trip_pins.inc     pin offset, data source and the chain
* ============================================================================

* The open source's difference is twice the offset at the pins. The data
* node `bits` swings -1 to +1.
vcm  cm   0  {vdd-0.1}
vos  os   0  dc {offset}
eosp osp  cm os 0 1
eosn osn  cm os 0 -1
esp  sp   osp bits 0 {amp/2}
esn  sn   osn bits 0 {-amp/2}
rsp  sp   inp 50
rsn  sn   inn 50

xdut vdd 0 inp inn outp outn fast quarter acq remlim

clp  outp 0 50f
cln  outn 0 50f

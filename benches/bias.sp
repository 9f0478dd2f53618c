gleam-biquad bias alone: the OTA tail current it sets per 10 uA of ibias
* The bias feeds one OTA as the filter's do: inputs at vcm, outputs held at vcm by sources, cmc on
* vcmref, so each bias line sees an OTA's gates and the OTA's tail node sits where it sits in the
* filter. A copy of the OTA's tail (its line of cells/ota.sp), its drain held at that tail node by
* a unity follower, reads the current that vbn sets there. The operating point only.
.include cells/bias.sp
.include cells/ota.sp

vvss vss 0 0
vvdd vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
iibias ibias 0 10u

xdut ibias 0 vbn vbp vbcn vbcp vcmref vdd vss bias
xota vcm vcm outp outn vcmref vbn vbp vbcn vbcp vdd vss ota
voutp outp vcm 0
voutn outn vcm 0

* the tail copy
etail dcopy 0 xota.tail 0 1
vcopy dcopy dtail 0
xtail dtail vbn vss vss sky130_fd_pr__nfet_01v8 w=176 l=0.5 nf=32 ad=25.52 as=27.11 pd=185.3 ps=196.9

.control
op
let tail_ua = i(vcopy) * 1e6
let vtail = v(dtail)
print vtail tail_ua
.endc
.end

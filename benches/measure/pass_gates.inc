* pass_gates.inc  capacitance at GP and GN at the zero-load operating point
* ------------------------------------------------------------------------------
* Needs VIN (the supply), VOUTS holding vout, VGP and VGN at gpb and gnb
* feeding gp and gn through 1 MOhm, and IGP and IGN from ground into gp and gn
* (DC 0, AC 0); a deck that saves selectively saves v(gp), v(gn), v(gpb),
* v(gnb), i(vin) and i(vouts).
* GP is set where the pass PMOS sources 10 uA from VIN, the design's
* quiescent current at tt; GN where VOUTS then carries no current, so that
* MN sinks MP's current less the divider's: the zero-load state. With VOUT
* held, a unit AC current into one gate gives that node's admittance
* Y = 1/v, and C = Im(Y)/(2 pi f) is all of its capacitance, device and
* wiring, to every AC ground; the feed's 1 uS is real and drops out. The
* feed is no larger, since a clamp's leakage at 85 C (nA) would move the gate.
* No bias found, no figure: the run reports an error instead.
.control
let f_hz = 1e6
unset gp_bias gn_bias
alter @vgn[dc] = 0
dc vgp 0 2 2m
meas dc gp_bias_v find v(gp) when i(vin)=-10u
meas dc gp_feed find v(gpb) when i(vin)=-10u
set gp_bias = $&gp_feed
if $?gp_bias
  alter @vgp[dc] = $gp_bias
  dc vgn 0 2 2m
  meas dc gn_bias_v find v(gn) when i(vouts)=0
  meas dc gn_feed find v(gnb) when i(vouts)=0
  set gn_bias = $&gn_feed
end
if $?gn_bias
  alter @vgn[dc] = $gn_bias
  alter @igp[acmag] = 1
  alter @ign[acmag] = 0
  ac lin 1 1meg 1meg
  let gp_pf = imag(1/v(gp))/(2*pi*f_hz)*1e12
  set gp_plot = $curplot
  alter @igp[acmag] = 0
  alter @ign[acmag] = 1
  ac lin 1 1meg 1meg
  let gn_pf = imag(1/v(gn))/(2*pi*f_hz)*1e12
  let gp_pf = {$gp_plot}.gp_pf
  print gp_pf gn_pf
else
  echo "Error: no zero-load bias of the pass gates"
end
.endc

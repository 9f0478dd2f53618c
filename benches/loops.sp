* loop gain runs of the held integrators
* The deck sets sign (-1 differential, 1 common mode) and includes benches/held.sp first.
.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* cases 1 and 2 hold phi1 and phi2; case 3 repeats phi2 with the DC paths ten times higher
foreach case 2 1 3
  if $case eq 3
    alterparam phase=2
    alterparam rdc=1e10
  else
    alterparam phase=$case
  end
  reset
  op

  * print the operating point; a common mode far from vcm voids the run
  let vocm1_mv = 1e3*((v(o1p) + v(o1n))/2 - v(vcm))
  let vocm2_mv = 1e3*((v(o2p) + v(o2n))/2 - v(vcm))
  let tail1_mv = 1e3*v(xi1.xota.tail)
  let tail2_mv = 1e3*v(xi2.xota.tail)
  let sink1_mv = 1e3*v(xi1.xota.lowp)
  let sink2_mv = 1e3*v(xi2.xota.lowp)
  let fold1_mv = 1e3*(v(vdd) - v(xi1.xota.foldp))
  let fold2_mv = 1e3*(v(vdd) - v(xi2.xota.foldp))
  echo "case $case: output common mode $&vocm1_mv and $&vocm2_mv mV from vcm"
  echo "case $case: tail $&tail1_mv and $&tail2_mv mV, sink $&sink1_mv and $&sink2_mv mV, folding source $&fold1_mv and $&fold2_mv mV"
  if abs(vocm1_mv) > 25 or abs(vocm2_mv) > 25
    echo "error: an output common mode is more than 25 mV from vcm"
    quit 1
  end

  * probe each integrator with a voltage and a current run
  foreach stage 1 2
    if $case eq 3 and $stage eq 2
      break
    end
    alterparam v{$stage}ac=1
    alterparam i{$stage}ac=0
    reset
    ac dec 40 10k 10g
    let vx_v = v(v{$stage}p)
    let vy_v = v(o{$stage}p)
    let ip_v = -i(vt{$stage}p)
    set vrun = $curplot
    alterparam v{$stage}ac=0
    alterparam i{$stage}ac=1
    reset
    ac dec 40 10k 10g
    let vx_i = v(v{$stage}p)
    let vy_i = v(o{$stage}p)
    let ip_i = -i(vt{$stage}p)
    if $case eq 3
      wrdata loop1_phase2_rdc10.txt {$vrun}.vx_v {$vrun}.vy_v {$vrun}.ip_v vx_i vy_i ip_i
    else
      wrdata loop{$stage}_phase{$case}.txt {$vrun}.vx_v {$vrun}.vy_v {$vrun}.ip_v vx_i vy_i ip_i
    end
    alterparam i{$stage}ac=0
  end
end
.endc

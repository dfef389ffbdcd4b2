progdiff A-B at each of the four threshold codes

.option rshunt=1e15 reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear

* SUPPLY, REFERENCE AND CODE
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 10
vreference vref_source 0 {vref}
rreference vref_source vref 1k
vsel0 sel0_source 0 0
rsel0 sel0_source sel0 2k
vsel1 sel1_source 0 0
rsel1 sel1_source sel1 2k

* BIAS AND PROGRAMMED DIFFERENCE
* A and B carry no load here; the tap switch's drop with 64 columns on B is the array start-up
* bench's figure.
xbias pb nb nbc vbp vbn vbnc 0 vdd 0 biasgen
xcolumn_bias_a pb nb nbc vbp vbn vbnc vdd 0 colbias
xcolumn_bias_b pb nb nbc vbp vbn vbnc vdd 0 colbias
xpd vref a b sel0 sel1 0 vbp vdd 0 progdiff

* The bias generator has a zero-current state, so the operating point is steered to the running one.
.nodeset v(pb)={vdd-0.4} v(nb)=0.2 v(nbc)=0.45 v(vbp)={vdd-0.4} v(vbn)=0.2 v(xbias.kick)=0 v(xbias.run)={vdd}

.control
set num_threads=1
op
let logic_high = v(vdd_source)

* codes 0 to 3 select 90, 120, 150 and 180 mV, swept as SEL0 inside SEL1
dc vsel0 0 $&op1.logic_high $&op1.logic_high vsel1 0 $&op1.logic_high $&op1.logic_high
let codes = 1000*(v(a) - v(b))
let running = op1.v(vbp) lt (op1.logic_high - 0.2)
if (length(codes) eq 4) & running
  let dvp90_mv = codes[0]
  let dvp120_mv = codes[1]
  let dvp150_mv = codes[2]
  let dvp180_mv = codes[3]
  * the worst error of the four against its setting
  let code_err_mv = abs(dvp90_mv - 90)
  let code_err_mv = 0.5*(code_err_mv + abs(dvp120_mv - 120) + abs(code_err_mv - abs(dvp120_mv - 120)))
  let code_err_mv = 0.5*(code_err_mv + abs(dvp150_mv - 150) + abs(code_err_mv - abs(dvp150_mv - 150)))
  let code_err_mv = 0.5*(code_err_mv + abs(dvp180_mv - 180) + abs(code_err_mv - abs(dvp180_mv - 180)))
  print dvp90_mv
  print dvp120_mv
  print dvp150_mv
  print dvp180_mv
  print code_err_mv
else
  echo "no code figures: the bias is not running or the code sweep gave no four points"
end
.endc
.end

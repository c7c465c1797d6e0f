murlo divider bench: tap ratios, string and buffer current, tree resistance, feed-forward and trim skew

* a block of the drawn core, simulated here as its schematic
.include $ROOT/circuits/murlo_divider.sp

* start and end codes of the trim transient, TRIM3 first
.param start3=1 start2=0 start1=0 start0=0
.param end3=1 end2=0 end1=0 end0=0
.param ac_sense=0 ac_test=0

* supply, with the block's own current read in vbuffers
vvin vin 0 {vdd}
vbuffers vin vin_block 0

* bias diodes
inb vin nb 1u
xnb nb nb 0 0 sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=5.2u pd=5.2u
ipb pb 0 1u
xpb pb pb vin vin sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=17.2u pd=17.2u

* trim inputs, 1 kohm and 10 ns edges
vtrim3 drive3 0 pwl(0 {start3*vlogic} 200n {start3*vlogic} 210n {end3*vlogic})
vtrim2 drive2 0 pwl(0 {start2*vlogic} 200n {start2*vlogic} 210n {end2*vlogic})
vtrim1 drive1 0 pwl(0 {start1*vlogic} 200n {start1*vlogic} 210n {end1*vlogic})
vtrim0 drive0 0 pwl(0 {start0*vlogic} 200n {start0*vlogic} 210n {end0*vlogic})
rtrim3 drive3 trim3 1k
rtrim2 drive2 trim2 1k
rtrim1 drive1 trim1 1k
rtrim0 drive0 trim0 1k

* output from the bench source, amplifier input load on FB
vsense sense 0 dc 1.2 ac {ac_sense}
cload fb 0 0.6p
itest 0 fb dc 0 ac {ac_test}

xdivider vin_block 0 sense fb trim3 trim2 trim1 trim0 nb pb murlo_divider

.options method=gear reltol=1e-4

.control
set num_threads=1

* Every analysis starts from an empty plot with a sentinel in it, so a failed
* analysis or meas leaves 1e99 and its figure is not printed.

* ratios and currents at three codes
foreach code 1000 0000 1111
  if $code = 1000
    alterparam start3=1
    alterparam start2=0
    alterparam start1=0
    alterparam start0=0
  end
  if $code = 0000
    alterparam start3=0
    alterparam start2=0
    alterparam start1=0
    alterparam start0=0
  end
  if $code = 1111
    alterparam start3=1
    alterparam start2=1
    alterparam start1=1
    alterparam start0=1
  end
  reset
  destroy all
  let ratio = 1e99
  let ibuf = 1e99
  let istring = 1e99
  op
  let ratio = v(fb)/v(sense)
  let ibuf = i(vbuffers)*1e6
  let istring = -i(vsense)*1e6
  if ratio < 1e98
    echo ratio_$code = $&ratio
  end
  if $code = 1000
    if istring < 1e98
      echo i_string_ua = $&istring
    end
  end
  if $code = 0000
    if ibuf < 1e98
      echo i_buffers_0000_ua = $&ibuf
    end
  end
  if $code = 1111
    if ibuf < 1e98
      echo i_buffers_1111_ua = $&ibuf
    end
  end
end

* tree resistance at code 1000, from a test current into FB
alterparam start3=1
alterparam start2=0
alterparam start1=0
alterparam start0=0
alterparam ac_test=1
reset
destroy all
let rtree = 1e99
ac lin 1 1 1
let rtree = mag(v(fb) - v(xdivider.s108))/1e3
if rtree < 1e98
  echo r_tree_kohm = $&rtree
end

* feed-forward at 1 MHz
alterparam ac_test=0
alterparam ac_sense=1
reset
destroy all
let ffratio = 1e99
let ffphase = 1e99
ac lin 1 1meg 1meg
let ffratio = mag(v(fb))
let ffphase = 180/pi*cph(v(fb))
if ffratio < 1e98
  echo ff_ratio_1meg = $&ffratio
end
if ffphase < 1e98
  echo ff_phase_1meg_deg = $&ffphase
end

* live change 0111 to 1000 at VIN = 3.3 V
alterparam ac_sense=0
alterparam start3=0
alterparam start2=1
alterparam start1=1
alterparam start0=1
alterparam end3=1
alterparam end2=0
alterparam end1=0
alterparam end0=0
reset
alter vvin dc=3.3
destroy all
save v(fb) v(xdivider.t0) v(xdivider.t1) v(xdivider.t2) v(xdivider.t3)
+ v(xdivider.tb0) v(xdivider.tb1) v(xdivider.tb2) v(xdivider.tb3)
tran 0.1n 1u
* the tree sits in other codes from the first to the last gate crossing
let first = 1e99
let last = -1e99
foreach node t0 t1 t2 t3 tb0 tb1 tb2 tb3
  let cross = 1e99
  meas tran cross when v(xdivider.$node)=1.65 cross=1
  if cross < 1e98
    if cross < first
      let first = cross
    end
    if cross > last
      let last = cross
    end
  else
    let last = 1e99
    echo no crossing on $node
  end
end
let before = 1e99
let after = 1e99
let lowest = 1e99
let highest = 1e99
meas tran before avg v(fb) from=150n to=200n
meas tran after avg v(fb) from=950n to=1000n
meas tran lowest min v(fb) from=200n to=1000n
meas tran highest max v(fb) from=200n to=1000n
if last < 1e98
  let skew = (last - first)*1e9
  echo trim_skew_ns = $&skew
end
if before < 1e98 & after < 1e98 & lowest < 1e98 & highest < 1e98
  let below = (after - lowest)*1e3
  let above = (highest - before)*1e3
  let glitch = below
  if above > below
    let glitch = above
  end
  echo fb_glitch_mv = $&glitch
end
.endc

.end

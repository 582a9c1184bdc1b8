output levels and edges of the drawn band driver into the extracted band array

vsup vdd 0 {vdd}

* tank nodes held at the core's 0.6 V common mode
vcm cm 0 0.6

* code 0, code 7 from 10 ns, code 0 again from 220 ns, each edge 100 ps
vband band 0 pwl(0 0 10n 0 10.1n {vdd} 220n {vdd} 220.1n 0)

xdrv band band band b0 b1 b2 bn0 bn1 bn2 vdd 0 vco_band_driver
xarray cm cm b0 b1 b2 bn0 bn1 bn2 0 vco_band_array

.control
set num_threads=1
* The 0.1 ns step ceiling gives the edges within 1% of a 10 ps ceiling in a tenth of the time.
tran 10p 430n 0 0.1n

* levels 200 ns after each change, when the search starts counting
* Every result is preset to a sentinel, because a failed meas leaves the vector as it was.
let missing = 1e30
let supply7 = missing
let supply0 = missing
foreach net b0 b1 b2 bn0 bn1 bn2
  let high_$net = missing
  let low_$net = missing
  let rise_$net = missing
  let fall_$net = missing
end
meas tran supply7 find v(vdd) at=210n > /dev/null
meas tran supply0 find v(vdd) at=420n > /dev/null
foreach net b0 b1 b2
  meas tran high_$net find v($net) at=210n > /dev/null
  meas tran low_$net find v($net) at=420n > /dev/null
end
foreach net bn0 bn1 bn2
  meas tran low_$net find v($net) at=210n > /dev/null
  meas tran high_$net find v($net) at=420n > /dev/null
end
let absent = 0
if supply7 >= missing or supply0 >= missing
  let absent = absent + 1
end
foreach net b0 b1 b2 bn0 bn1 bn2
  if low_$net >= missing or high_$net >= missing
    let absent = absent + 1
  end
end
if absent > 0
  echo error: $&absent band driver levels found no point
  quit 1
end

* 10 to 90% edges, b rising and bn falling into code 7, the other way into code 0
foreach net b0 b1 b2 bn0 bn1 bn2
  let lower = low_$net + 0.1*(high_$net - low_$net)
  let upper = low_$net + 0.9*(high_$net - low_$net)
  meas tran rise_$net trig v($net) val=$&lower rise=1 td=10n targ v($net) val=$&upper rise=1 td=10n > /dev/null
  meas tran fall_$net trig v($net) val=$&upper fall=1 td=10n targ v($net) val=$&lower fall=1 td=10n > /dev/null
end
foreach net b0 b1 b2 bn0 bn1 bn2
  if rise_$net >= missing or fall_$net >= missing
    let absent = absent + 1
  end
end
if absent > 0
  echo error: $&absent band driver outputs found no edge
  quit 1
end

* distance of each output from the rail it should sit on
let b_drop_mv = 0
foreach net b0 b1 b2
  let drop = 1e3*(supply7 - high_$net)
  if 1e3*low_$net > drop
    let drop = 1e3*low_$net
  end
  if drop > b_drop_mv
    let b_drop_mv = drop
  end
end
let bn_drop_mv = 0
foreach net bn0 bn1 bn2
  let drop = 1e3*(supply0 - high_$net)
  if 1e3*low_$net > drop
    let drop = 1e3*low_$net
  end
  if drop > bn_drop_mv
    let bn_drop_mv = drop
  end
end
let level_drop_mv = b_drop_mv
if bn_drop_mv > level_drop_mv
  let level_drop_mv = bn_drop_mv
end

let edge = 0
foreach net b0 b1 b2 bn0 bn1 bn2
  if rise_$net > edge
    let edge = rise_$net
  end
  if fall_$net > edge
    let edge = fall_$net
  end
end
let edge_ns = edge*1e9
print b_drop_mv bn_drop_mv level_drop_mv edge_ns
.endc
.end

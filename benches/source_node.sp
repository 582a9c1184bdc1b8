source node impedance of the cross pairs at their operating point

.include ../cells/vco.spice

vsup sup 0 {vdd}
rsup sup vdd 1
cdec vdd 0 100p

* pairs on their inductors, common-mode current into src
xpair tankp tankn src vdd 0 vco_cross_pair
xlsrc src 0 source_inductor
xltank tankp tankn tank_inductor
xwire tankp tankn src vdd 0 0 0 0 0 0 0 vco_routing
isrc 0 src dc 0 ac 1

.control
set num_threads=1
op
ac dec 400 1e9 20e9
let z = abs(v(src))
let fr = real(frequency)
let n = length(fr)
let z_src_ohm = 0
let f_src = 0
let k = 1
while k < n - 1
  if z[k] > z_src_ohm
    let z_src_ohm = z[k]
    let f_src = fr[k]
  end
  let k = k + 1
end
* a peak at either end of the sweep is no resonance
if f_src <= fr[1] or f_src >= fr[n-2]
  echo error: the source node has no peak inside 1 to 20 ghz
  quit 1
end
let f_src_ghz = f_src/1e9
print f_src_ghz z_src_ohm
set wr_singlescale
set wr_vecnames
wrdata source_node.txt z
echo deck_done
.endc
.end

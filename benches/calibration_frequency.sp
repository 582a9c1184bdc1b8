divide-by-16 frequency of the behavioural view per code

.include @VIEW@

vdd vdd 0 1.2
vtune vtune 0 @TUNE@
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
xvco vdd 0 vtune band0 band1 band2 outp outn div16 mystank_vco

.options seed=@SEED@

.control
set num_threads=1
save div16
@CODES@
echo deck_done
.endc
.end

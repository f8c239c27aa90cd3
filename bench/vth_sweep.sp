sg13_lv_nmos constant-current threshold and Vgs at set current densities against length
* Width 10 um, Vds 0.3 V (a switch or input device in the stack), source and body at VSS.
vds d 0 0.3
vgs g 0 0.5
vsb 0 b 0
xn d g 0 b sg13_lv_nmos w=10u l={lsweep} ng=1
.param lsweep=0.13u

.control
set wr_singlescale
set wr_vecnames
save i(vds) v(g)
foreach len 0.13u 0.18u 0.25u 0.35u 0.5u 1u
  alterparam lsweep=$len
  reset
  dc vgs 0 1.2 0.005
  let vgs = v(g)
  let id = -i(vds)
  wrdata vth_l{$len}.txt vgs id
end
shell sh $ROOT/bench/cpu_time.sh $$
.endc
.end

Kit interface cells alone on an edge

* One sg13g2_buf_2 and one sg13g2_inv_1 from the kit, each driven with the
* 100 ps edges of the controller's co-simulation bridge and loaded like a
* phase driver input.
.option method=gear reltol=1e-4

vsup vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 0.1n 0.1n 4.9n 10n)

xbuf yb in vdd 0 sg13g2_buf_2
cbuf yb 0 20f
xinv yi in vdd 0 sg13g2_inv_1
cinv yi 0 5f

.tran 1p 20n 0 5p

.control
save all
run
shell sh $ROOT/tools/ngspice_cpu.sh
listing e > listing.txt
write kitcells.raw
.endc
.end

# plots of make model-ramps: code and CKO at 240/50 ns a calibration cycle against the ramp
# columns: time_ns vdd temp phase code trim lock trip_ns cko_ns
set terminal pngcairo size 900,600 font ",10"
set grid
set key bottom right

set output "doc/plots/model_ramp_supply.png"
set multiplot layout 2,1 title "Model, VDD 1.62 to 1.98 V over 2 ms at 27 C (".run.")"
set ylabel "DAC code"
set xlabel ""
plot supply using 2:($7 == 1 ? $5 : 1/0) with steps title "CODE, locked"
set ylabel "CKO at 240/50 ns (ns)"
set xlabel "VDD (V)"
plot supply using 2:(($7 == 1 && $1 > 6750) ? $9 : 1/0) with points pt 7 ps 0.3 title "CKO"
unset multiplot

set output "doc/plots/model_ramp_temperature.png"
set multiplot layout 2,1 title "Model, -40 to 125 C over 2 ms at 1.8 V (".run.")"
set ylabel "DAC code"
set xlabel ""
plot temperature using 3:($7 == 1 ? $5 : 1/0) with steps title "CODE, locked"
set ylabel "CKO at 240/50 ns (ns)"
set xlabel "temperature (C)"
plot temperature using 3:(($7 == 1 && $1 > 6750) ? $9 : 1/0) with points pt 7 ps 0.3 title "CKO"
unset multiplot

# plots of make model-ramps: a calibration cycle a point against the ramp
# columns: time_ns vdd temp phase code trim lock trip_ns cko_ns; frames from 6750 ns
set terminal pngcairo size 900,800 font ",10"
set grid
set key top left
set offsets 0, 0, graph 0.15, graph 0.15

set output "doc/plots/model_ramp_supply.png"
set multiplot layout 3,1 title "Model, VDD 1.62 to 1.98 V over 2 ms at 27 C (".run.")"
set xlabel ""
set ylabel "DAC code"
plot supply using 2:($7 == 1 ? $5 : 1/0) with steps title "CODE while locked"
set ylabel "replica discharge (ns)"
plot supply using 2:($7 == 1 ? $8 : 1/0) with points pt 7 ps 0.2 title "TROR after CKI, window 390 to 400 ns"
set xlabel "VDD (V)"
set ylabel "CKO - 190 ns (ns)"
set yrange [-1:1]
plot supply using 2:(($7 == 1 && $1 > 6750 && $9 > 0) ? $9 - 190 : 1/0) with points pt 7 ps 0.2 title "CKO at 240/50 ns, less 190 ns"
unset multiplot
set autoscale y

set output "doc/plots/model_ramp_temperature.png"
set multiplot layout 3,1 title "Model, -40 to 125 C over 2 ms at 1.8 V (".run.")"
set xlabel ""
set ylabel "DAC code"
plot temperature using 3:($7 == 1 ? $5 : 1/0) with steps title "CODE while locked"
set ylabel "replica discharge (ns)"
plot temperature using 3:($7 == 1 ? $8 : 1/0) with points pt 7 ps 0.2 title "TROR after CKI, window 390 to 400 ns"
set xlabel "temperature (C)"
set ylabel "CKO - 190 ns (ns)"
set yrange [-1:1]
plot temperature using 3:(($7 == 1 && $1 > 6750 && $9 > 0) ? $9 - 190 : 1/0) with points pt 7 ps 0.2 title "CKO at 240/50 ns, less 190 ns"
unset multiplot
set autoscale y

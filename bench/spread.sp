* spread.sp  unit top-plate capacitance of the extracted array

* ----------------------------------------------------------------------------
*  Array, every port on a 0 V source so that it is AC ground
* ----------------------------------------------------------------------------

Xarray top_P1 top_P2 top_P3 top_P4 top_P5 top_P6 top_P7 top_P8 top_P9 top_P10
+ top_N1 top_N2 top_N3 top_N4 top_N5 top_N6 top_N7 top_N8 top_N9 top_N10
+ bot_P1 bot_P2 bot_P3 bot_P4 bot_P5 bot_P6 bot_P7 bot_P8 bot_P9 bot_P10
+ bot_N1 bot_N2 bot_N3 bot_N4 bot_N5 bot_N6 bot_N7 bot_N8 bot_N9 bot_N10
+ vcm agg
+ yc_caparray

Vtop_P1   top_P1   0 dc 0 ac 0
Vtop_P2   top_P2   0 dc 0 ac 0
Vtop_P3   top_P3   0 dc 0 ac 0
Vtop_P4   top_P4   0 dc 0 ac 0
Vtop_P5   top_P5   0 dc 0 ac 0
Vtop_P6   top_P6   0 dc 0 ac 0
Vtop_P7   top_P7   0 dc 0 ac 0
Vtop_P8   top_P8   0 dc 0 ac 0
Vtop_P9   top_P9   0 dc 0 ac 0
Vtop_P10  top_P10  0 dc 0 ac 0
Vtop_N1   top_N1   0 dc 0 ac 0
Vtop_N2   top_N2   0 dc 0 ac 0
Vtop_N3   top_N3   0 dc 0 ac 0
Vtop_N4   top_N4   0 dc 0 ac 0
Vtop_N5   top_N5   0 dc 0 ac 0
Vtop_N6   top_N6   0 dc 0 ac 0
Vtop_N7   top_N7   0 dc 0 ac 0
Vtop_N8   top_N8   0 dc 0 ac 0
Vtop_N9   top_N9   0 dc 0 ac 0
Vtop_N10  top_N10  0 dc 0 ac 0

Vbot_P1   bot_P1   0 dc 0 ac 0
Vbot_P2   bot_P2   0 dc 0 ac 0
Vbot_P3   bot_P3   0 dc 0 ac 0
Vbot_P4   bot_P4   0 dc 0 ac 0
Vbot_P5   bot_P5   0 dc 0 ac 0
Vbot_P6   bot_P6   0 dc 0 ac 0
Vbot_P7   bot_P7   0 dc 0 ac 0
Vbot_P8   bot_P8   0 dc 0 ac 0
Vbot_P9   bot_P9   0 dc 0 ac 0
Vbot_P10  bot_P10  0 dc 0 ac 0
Vbot_N1   bot_N1   0 dc 0 ac 0
Vbot_N2   bot_N2   0 dc 0 ac 0
Vbot_N3   bot_N3   0 dc 0 ac 0
Vbot_N4   bot_N4   0 dc 0 ac 0
Vbot_N5   bot_N5   0 dc 0 ac 0
Vbot_N6   bot_N6   0 dc 0 ac 0
Vbot_N7   bot_N7   0 dc 0 ac 0
Vbot_N8   bot_N8   0 dc 0 ac 0
Vbot_N9   bot_N9   0 dc 0 ac 0
Vbot_N10  bot_N10  0 dc 0 ac 0

Vvcm      vcm      0 dc 0.6 ac 0
Vagg      agg      0 dc 0 ac 0

* ----------------------------------------------------------------------------
*  Measurements at 1 MHz, printed in fF
* ----------------------------------------------------------------------------

.control
set numdgt = 10
set units = ( P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 )

* self-capacitance of each top plate
foreach unit $units
  alter vtop_$unit ac = 1
  ac lin 1 1e6 1e6
  let c_top_$unit = -imag(i(vtop_$unit)) / (2 * pi * 1e6) * 1e15
  print c_top_$unit
  alter vtop_$unit ac = 0
  destroy all
end

* transfer weight, bottom plate driven, top plate held
foreach unit $units
  alter vbot_$unit ac = 1
  ac lin 1 1e6 1e6
  let w_bot_$unit = imag(i(vtop_$unit)) / (2 * pi * 1e6) * 1e15
  print w_bot_$unit
  alter vbot_$unit ac = 0
  destroy all
end

* coupling from the aggressor, in aF rounded to 0.001 aF
alter vagg ac = 1
ac lin 1 1e6 1e6
foreach unit $units
  let c_agg_$unit = floor(imag(i(vtop_$unit)) / (2 * pi * 1e6) * 1e21 + 0.5) / 1e3
  print c_agg_$unit
end
.endc

.end

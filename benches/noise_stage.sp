* noise_stage: noise current of one ring stage into its output node at points of the cycle
.include header.sp
.include cells.sp

* band, control voltage and the two frequencies of the white and flicker split
.param band=26
.param vlock=0.35
.param flow=1e5
.param fhigh=1e9
.csparam flow={flow}
.csparam fhigh={fhigh}

* Stage input and output voltages at the points of the cycle, from the ring's own run
.param vin1=0.35
.param vout1=0.35
.param vin2=0.35
.param vout2=0.35
.param vin3=0.35
.param vout3=0.35
.param vin4=0.35
.param vout4=0.35
.param vin5=0.35
.param vout5=0.35
.param vin6=0.35
.param vout6=0.35
.param vin7=0.35
.param vout7=0.35
.param vin8=0.35
.param vout8=0.35
.param vin9=0.35
.param vout9=0.35
.param vin10=0.35
.param vout10=0.35
.param vin11=0.35
.param vout11=0.35
.param vin12=0.35
.param vout12=0.35
.param vin13=0.35
.param vout13=0.35
.param vin14=0.35
.param vout14=0.35
.param vin15=0.35
.param vout15=0.35
.param vin16=0.35
.param vout16=0.35

* supply, control and band code
Vsupply vdd 0 {vdd}
Vcontrol vctrl 0 {vlock}
Vb4 b4 0 {vdd*(floor(band/16)-2*floor(band/32))}
Vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb0 b0 0 {vdd*(band-2*floor(band/2))}

* One stage and its band bank per point, the output held by a source. The source's current is the
* stage's short-circuit noise, that is the Norton current into the node that the kicks model; the
* noiseless transresistance turns it into a voltage for .noise (1 V per A).
Vin1 in1 0 dc {vin1} ac 1
Xstage1 in1 out1 vctrl vdd 0 ring_stage
Xbank1 out1 b4 b3 b2 b1 b0 vdd 0 band_bank
Vhold1 out1 0 {vout1}
Hsense1 sense1 0 Vhold1 1
Vin2 in2 0 dc {vin2} ac 1
Xstage2 in2 out2 vctrl vdd 0 ring_stage
Xbank2 out2 b4 b3 b2 b1 b0 vdd 0 band_bank
Vhold2 out2 0 {vout2}
Hsense2 sense2 0 Vhold2 1
Vin3 in3 0 dc {vin3} ac 1
Xstage3 in3 out3 vctrl vdd 0 ring_stage
Xbank3 out3 b4 b3 b2 b1 b0 vdd 0 band_bank
Vhold3 out3 0 {vout3}
Hsense3 sense3 0 Vhold3 1
Vin4 in4 0 dc {vin4} ac 1
Xstage4 in4 out4 vctrl vdd 0 ring_stage
Xbank4 out4 b4 b3 b2 b1 b0 vdd 0 band_bank
Vhold4 out4 0 {vout4}
Hsense4 sense4 0 Vhold4 1
Vin5 in5 0 dc {vin5} ac 1
Xstage5 in5 out5 vctrl vdd 0 ring_stage
Xbank5 out5 b4 b3 b2 b1 b0 vdd 0 band_bank
Vhold5 out5 0 {vout5}
Hsense5 sense5 0 Vhold5 1
Vin6 in6 0 dc {vin6} ac 1
Xstage6 in6 out6 vctrl vdd 0 ring_stage
Xbank6 out6 b4 b3 b2 b1 b0 vdd 0 band_bank
Vhold6 out6 0 {vout6}
Hsense6 sense6 0 Vhold6 1
Vin7 in7 0 dc {vin7} ac 1
Xstage7 in7 out7 vctrl vdd 0 ring_stage
Xbank7 out7 b4 b3 b2 b1 b0 vdd 0 band_bank
Vhold7 out7 0 {vout7}
Hsense7 sense7 0 Vhold7 1
Vin8 in8 0 dc {vin8} ac 1
Xstage8 in8 out8 vctrl vdd 0 ring_stage
Xbank8 out8 b4 b3 b2 b1 b0 vdd 0 band_bank
Vhold8 out8 0 {vout8}
Hsense8 sense8 0 Vhold8 1
Vin9 in9 0 dc {vin9} ac 1
Xstage9 in9 out9 vctrl vdd 0 ring_stage
Xbank9 out9 b4 b3 b2 b1 b0 vdd 0 band_bank
Vhold9 out9 0 {vout9}
Hsense9 sense9 0 Vhold9 1
Vin10 in10 0 dc {vin10} ac 1
Xstage10 in10 out10 vctrl vdd 0 ring_stage
Xbank10 out10 b4 b3 b2 b1 b0 vdd 0 band_bank
Vhold10 out10 0 {vout10}
Hsense10 sense10 0 Vhold10 1
Vin11 in11 0 dc {vin11} ac 1
Xstage11 in11 out11 vctrl vdd 0 ring_stage
Xbank11 out11 b4 b3 b2 b1 b0 vdd 0 band_bank
Vhold11 out11 0 {vout11}
Hsense11 sense11 0 Vhold11 1
Vin12 in12 0 dc {vin12} ac 1
Xstage12 in12 out12 vctrl vdd 0 ring_stage
Xbank12 out12 b4 b3 b2 b1 b0 vdd 0 band_bank
Vhold12 out12 0 {vout12}
Hsense12 sense12 0 Vhold12 1
Vin13 in13 0 dc {vin13} ac 1
Xstage13 in13 out13 vctrl vdd 0 ring_stage
Xbank13 out13 b4 b3 b2 b1 b0 vdd 0 band_bank
Vhold13 out13 0 {vout13}
Hsense13 sense13 0 Vhold13 1
Vin14 in14 0 dc {vin14} ac 1
Xstage14 in14 out14 vctrl vdd 0 ring_stage
Xbank14 out14 b4 b3 b2 b1 b0 vdd 0 band_bank
Vhold14 out14 0 {vout14}
Hsense14 sense14 0 Vhold14 1
Vin15 in15 0 dc {vin15} ac 1
Xstage15 in15 out15 vctrl vdd 0 ring_stage
Xbank15 out15 b4 b3 b2 b1 b0 vdd 0 band_bank
Vhold15 out15 0 {vout15}
Hsense15 sense15 0 Vhold15 1
Vin16 in16 0 dc {vin16} ac 1
Xstage16 in16 out16 vctrl vdd 0 ring_stage
Xbank16 out16 b4 b3 b2 b1 b0 vdd 0 band_bank
Vhold16 out16 0 {vout16}
Hsense16 sense16 0 Vhold16 1

* noise power at both frequencies, A^2/Hz, for each point
.control
noise v(sense1) Vin1 lin 2 $&flow $&fhigh
setplot previous
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
echo "low1 = $&low"
echo "high1 = $&high"
noise v(sense2) Vin2 lin 2 $&flow $&fhigh
setplot previous
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
echo "low2 = $&low"
echo "high2 = $&high"
noise v(sense3) Vin3 lin 2 $&flow $&fhigh
setplot previous
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
echo "low3 = $&low"
echo "high3 = $&high"
noise v(sense4) Vin4 lin 2 $&flow $&fhigh
setplot previous
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
echo "low4 = $&low"
echo "high4 = $&high"
noise v(sense5) Vin5 lin 2 $&flow $&fhigh
setplot previous
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
echo "low5 = $&low"
echo "high5 = $&high"
noise v(sense6) Vin6 lin 2 $&flow $&fhigh
setplot previous
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
echo "low6 = $&low"
echo "high6 = $&high"
noise v(sense7) Vin7 lin 2 $&flow $&fhigh
setplot previous
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
echo "low7 = $&low"
echo "high7 = $&high"
noise v(sense8) Vin8 lin 2 $&flow $&fhigh
setplot previous
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
echo "low8 = $&low"
echo "high8 = $&high"
noise v(sense9) Vin9 lin 2 $&flow $&fhigh
setplot previous
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
echo "low9 = $&low"
echo "high9 = $&high"
noise v(sense10) Vin10 lin 2 $&flow $&fhigh
setplot previous
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
echo "low10 = $&low"
echo "high10 = $&high"
noise v(sense11) Vin11 lin 2 $&flow $&fhigh
setplot previous
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
echo "low11 = $&low"
echo "high11 = $&high"
noise v(sense12) Vin12 lin 2 $&flow $&fhigh
setplot previous
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
echo "low12 = $&low"
echo "high12 = $&high"
noise v(sense13) Vin13 lin 2 $&flow $&fhigh
setplot previous
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
echo "low13 = $&low"
echo "high13 = $&high"
noise v(sense14) Vin14 lin 2 $&flow $&fhigh
setplot previous
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
echo "low14 = $&low"
echo "high14 = $&high"
noise v(sense15) Vin15 lin 2 $&flow $&fhigh
setplot previous
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
echo "low15 = $&low"
echo "high15 = $&high"
noise v(sense16) Vin16 lin 2 $&flow $&fhigh
setplot previous
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
echo "low16 = $&low"
echo "high16 = $&high"
quit
.endc
.end

* The OTA's static transfer for the model: 25 .op points about vid_at[0], "vid vod" lines in model_ota_points.txt
.control
setplot const
let nstep = 24
echo "* vid vod" > model_ota_points.txt
let k = 0
while k <= nstep
  let lo = vid_at[0] + 1.3 * (vid_at[2] - vid_at[0])
  let hi = vid_at[0] + 1.3 * (vid_at[1] - vid_at[0])
  let x = lo + (hi - lo) * k / nstep
  alter vid dc = $&x
  op
  let vodn = v(outp) - v(outn)
  echo "$&x $&vodn" >> model_ota_points.txt
  setplot const
  let k = k + 1
end
* the core's input capacitance per side at vod = 0, into model_ota_cg.txt: differential, at 10 Hz,
* below the OTA's pole, where the outputs follow as at DC
setplot const
alter vid dc = vid_at[0]
op
ac lin 1 10 10
let ip = (v(ip) - v(inp)) / 10
let in = (v(in) - v(inn)) / 10
let cg = imag(ip - in) / (2 * pi * frequency)
echo "* c_g (F)" > model_ota_cg.txt
echo "$&cg" >> model_ota_cg.txt
alter vid dc = 0
.endc

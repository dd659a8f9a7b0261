* The OTA's static transfer for the model, after benches/lib/ota_open.spice (which leaves vid_at[0..2]
* for vod = 0, +0.6 and -0.6 V): .op at 25 inputs from 1.3 times vid_at[2] to 1.3 times vid_at[1]
* about vid_at[0], written as lines "vid vod" (V) to model_ota_points.txt: a file of its own, since
* the solver's notes on the standard error can cut a line of the log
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
alter vid dc = 0
.endc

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
alter vid dc = 0
.endc

reechogain model comparison: channel gain at each static code
* the codes bench's fixture and analysis, here to be compared with the model at the same corner
.param code=8 vid=0 vpeak=0
.include $ROOT/benches/static_fixture.inc
.control
set num_threads=1

* AC AT EACH CODE
foreach n 0 1 2 3 4 5 6 7 8
  alterparam code = $n
  reset
  ac lin 1 5meg 5meg
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gain_re = real(gain)
  let gain_im = imag(gain)
  echo "channel_gain_re_$n = $&gain_re"
  echo "channel_gain_im_$n = $&gain_im"
end
.endc
.end

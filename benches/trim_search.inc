.control
set num_threads=1
option reltol=1e-4

* trim search at 27 C, 1.2 V and 3.3 V, as at test
* each code is scored by the larger miss of the two ranges from their targets
alterparam search=1
let trim_code = -1
let search_high = 0
let search_low = 0
let miss_high = 0
let miss_low = 0
let miss = 0
let best_miss = 1e9
let trial = 0
while trial lt 8
  alterparam code=$&trial
  alterparam rsel=0
  reset
  option temp=27
  ac lin 1 1meg 1meg
  let search_high = 20*log10(mag(v(out)))
  alterparam rsel=1
  reset
  option temp=27
  ac lin 1 1meg 1meg
  let search_low = 20*log10(mag(v(out)))
  let miss_high = abs(search_high - 59.7)
  let miss_low = abs(search_low - 49.7)
  let miss = max(miss_high, miss_low)
  print trial search_high search_low
  if miss lt best_miss
    let best_miss = miss
    let trim_code = trial
  end
  let trial = trial + 1
end
print trim_code best_miss

* every figure after this at the corner, with the code found
alterparam search=0
alterparam rsel=0
alterparam code=$&trim_code
reset
.endc

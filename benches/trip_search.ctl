*ng_script
* The deck sets search_stop (the time at which hit holds the first decision) and half, and has
* a parameter offset that moves out about vth. The search leaves trip (V) as a vector.

* binary search over +-40 mV
let low = -0.04
let high = 0.04
let count = 0
let failed = 0
while count < 12
  let middle = (low + high) / 2
  alterparam offset = $&middle
  reset
  tran 20n $search_stop
  if time[length(time) - 1] < ($search_stop * 0.999)
    let failed = 1
  end
  let decided = v(hit)[length(v(hit)) - 1]
  if decided > half
    let high = middle
  else
    let low = middle
  end
  destroy all
  let count = count + 1
end
let trip = (low + high) / 2

* a search that ends at a bound, or whose runs stopped early, has found no trip point, so it
* prints none
if failed
  echo "a run of the trip search stopped before its end"
else
  if abs(trip) < 0.0395
    let trip_mv = trip * 1e3
    echo "trip_mv = $&trip_mv"
  else
    echo "trip search ended at its bound of 40 mV"
  end
end

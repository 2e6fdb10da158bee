* last fall through floor of gain_db; outside the sweep the edge is the sweep's end that it lies beyond
let last = length(gain_db) - 1
if gain_db[0] lt floor
  let edge_hz = real(frequency[0])
else
  if gain_db[last] ge floor
    let edge_hz = real(frequency[last])
  else
    meas ac edge_hz when gain_db=floor fall=last
  end
end

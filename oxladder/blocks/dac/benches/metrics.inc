* shared by codesweep decks: from vd[ncodes] compute endpoint INL/DNL, best-fit INL, monotonicity
let n1 = ncodes - 1
let lsb = (vd[n1] - vd[0]) / n1
let idx = vector(ncodes)
let inl = (vd - vd[0]) / lsb - idx
let inl_lsb = vecmax(abs(inl))
let step = vd[1,n1] - vd[0,n1-1]
let dnl = step / lsb - 1
let dnl_lsb = vecmax(abs(dnl))
let minstep = vecmin(step)
let mono = 0
if minstep > 0
  let mono = 1
end
let mx = mean(idx)
let my = mean(vd)
let slope = mean((idx - mx) * (vd - my)) / mean((idx - mx) * (idx - mx))
let inl_bf = vecmax(abs((vd - my - slope * (idx - mx)) / slope))
let fs_vpp = vd[n1] - vd[0]
let cm_dev = 1000 * vecmax(abs(vc - ${VOCM}))

capacitance of each group of both arrays

* Every bottom plate and the terminating unit are held at 0 V through their own source, and
* the top plate is driven by 1 V AC, so each source's current gives one group's capacitance.
* The top plate's own current less the sum of the groups is its capacitance to the substrate.
* Each array instance draws its own capacitor mismatch at a mismatch seed.
vtopp topp 0 dc 0.9 ac 1
vtopn topn 0 dc 0.9 ac 1
vp8 bp8 0 0
vp7 bp7 0 0
vp6 bp6 0 0
vp5 bp5 0 0
vp4 bp4 0 0
vp3 bp3 0 0
vp2 bp2 0 0
vp1 bp1 0 0
vp0 bp0 0 0
vpd bpd 0 0
vn8 bn8 0 0
vn7 bn7 0 0
vn6 bn6 0 0
vn5 bn5 0 0
vn4 bn4 0 0
vn3 bn3 0 0
vn2 bn2 0 0
vn1 bn1 0 0
vn0 bn0 0 0
vnd bnd 0 0
xdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd sar_cdac
xdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd sar_cdac

.control
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
foreach side p n
  let total = abs(imag(i(vtop$side))) * scale
  let groups = 0
  foreach group 8 7 6 5 4 3 2 1 0 d
    let value = abs(imag(i(v$side$group))) * scale
    let groups = groups + value
    echo capacitance $side$group $&value
  end
  let substrate = total - groups
  echo capacitance substrate_$side $&substrate
end
.endc

.end

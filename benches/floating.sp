* floating input groups of the capacitor array, top plate held at 0 V
vtop top 0 dc 0 ac 0
vdum dum 0 0

* own source and resistor per port
v_a1 drive_a1 0 dc 0 ac 0
r_a1 drive_a1 a1 1m
v_b1 drive_b1 0 dc 0 ac 0
r_b1 drive_b1 b1 1m
v_a1p drive_a1p 0 dc 0 ac 0
r_a1p drive_a1p a1p 1m
v_b1p drive_b1p 0 dc 0 ac 0
r_b1p drive_b1p b1p 1m
v_a2 drive_a2 0 dc 0 ac 0
r_a2 drive_a2 a2 1m
v_b2 drive_b2 0 dc 0 ac 0
r_b2 drive_b2 b2 1m
v_a4 drive_a4 0 dc 0 ac 0
r_a4 drive_a4 a4 1m
v_b4 drive_b4 0 dc 0 ac 0
r_b4 drive_b4 b4 1m
v_a8 drive_a8 0 dc 0 ac 0
r_a8 drive_a8 a8 1m
v_b8 drive_b8 0 dc 0 ac 0
r_b8 drive_b8 b8 1m
v_f drive_f 0 dc 0 ac 0
r_f drive_f f 1m

xarray top a1 b1 a1p b1p a2 b2 a4 b4 a8 b8 f dum pga_array

.control
* figures live in the const plot, since every ac run opens a plot of its own
setplot const
let omega = 2 * pi * 1e6

* gain codes
foreach gain 1 2 4 8 16
  * set reads a bare 1p as 1e-12, so that suffix is quoted
  if $gain = 1
    set chosen = ( 1 )
  end
  if $gain = 2
    set chosen = ( 1 "1p" )
  end
  if $gain = 4
    set chosen = ( 1 "1p" 2 )
  end
  if $gain = 8
    set chosen = ( 8 )
  end
  if $gain = 16
    set chosen = ( 1 "1p" 2 4 8 )
  end

  foreach side a b
    * chosen groups tied, the others floating
    foreach group a1 b1 a1p b1p a2 b2 a4 b4 a8 b8
      alter r_$group = 1e12
    end
    foreach suffix $chosen
      alter r_$side$suffix = 1m
    end

    * input run
    foreach suffix $chosen
      alter v_$side$suffix acmag = 1
    end
    ac lin 1 1meg 1meg
    set run = $curplot
    setplot const
    let cin = imag({$run}.i(vtop)) / omega * 1e15

    * the same with every other group tied, so the coupling through floating groups shows apart
    foreach group a1 b1 a1p b1p a2 b2 a4 b4 a8 b8
      alter r_$group = 1m
    end
    ac lin 1 1meg 1meg
    set run = $curplot
    setplot const
    let tied = imag({$run}.i(vtop)) / omega * 1e15
    foreach group a1 b1 a1p b1p a2 b2 a4 b4 a8 b8
      alter r_$group = 1e12
    end
    foreach suffix $chosen
      alter r_$side$suffix = 1m
    end

    * feedback run
    foreach suffix $chosen
      alter v_$side$suffix acmag = 0
    end
    alter v_f acmag = 1
    ac lin 1 1meg 1meg
    set run = $curplot
    setplot const
    let cf = imag({$run}.i(vtop)) / omega * 1e15

    * load run
    alter v_f acmag = 0
    alter vtop acmag = 1
    ac lin 1 1meg 1meg
    set run = $curplot
    setplot const
    let total = -imag({$run}.i(vtop)) / omega * 1e15
    alter vtop acmag = 0

    let cin_x{$gain}_{$side}_ff = cin
    let cf_x{$gain}_{$side}_ff = cf
    let ratio_error_x{$gain}_{$side}_pct = 100 * (cin / cf / $gain - 1)
    let load_x{$gain}_{$side}_ff = total - cin - cf
    let coupling_x{$gain}_{$side}_pct = 100 * (cin / tied - 1)
    print cin_x{$gain}_{$side}_ff cf_x{$gain}_{$side}_ff ratio_error_x{$gain}_{$side}_pct load_x{$gain}_{$side}_ff
    print coupling_x{$gain}_{$side}_pct
    let ratio_{$side} = cin / cf
  end

  let ab_x{$gain}_pct = 100 * (ratio_b / ratio_a - 1)
  print ab_x{$gain}_pct
end

* top plate to dum and ground
foreach port a1 b1 a1p b1p a2 b2 a4 b4 a8 b8 f
  alter r_$port = 1m
  alter v_$port acmag = 1
end
alter vtop acmag = 1
ac lin 1 1meg 1meg
set run = $curplot
setplot const
let top_other_ff = -imag({$run}.i(vtop)) / omega * 1e15
print top_other_ff

* bottom plates per unit, top plate bootstrapped
foreach port a1 b1 a1p b1p a2 b2 a4 b4 a8 b8 f
  alter v_$port acmag = 0
end
compose units values 1 1 1 1 2 2 4 4 8 8
let index = 0
foreach group a1 b1 a1p b1p a2 b2 a4 b4 a8 b8
  alter v_$group acmag = 1
  ac lin 1 1meg 1meg
  set run = $curplot
  setplot const
  let plate_{$group}_ff = -imag({$run}.i(v_{$group})) / omega * 1e15 / units[index]
  print plate_{$group}_ff
  alter v_$group acmag = 0
  let index = index + 1
end
.endc
.end

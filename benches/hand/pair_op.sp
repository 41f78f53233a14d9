* input pair operating points
* ------------------------------------------------------------------------------
* pair_op.sp   input pair candidates at four corners
* ------------------------------------------------------------------------------

.control
set num_threads=1

* ==============================================================================
* Corners
* ==============================================================================
set corners = ( ss    tt    ff    ss  )
set temps   = ( 125   27    -40   -40 )
let corner_count = 4

* ==============================================================================
* Candidates
* ==============================================================================
* Each candidate is simulated as one finger (nf=1, m=1), because nf and m
* change the geometry the model sees. Per-side figures are the finger values
* times the finger count.
set names   = ( w1l15 w15l15 w2l15 w3l15 w4l15 w5l15 w2l18 w15l20 w2l20 w3l20 w15l25 w2l25 w3l25 w1l30 w2l30 w1l50 )
set widths  = ( 1     1.5    2     3     4     5     2     1.5    2     3     1.5    2     3     1     2     1     )
set lengths = ( 0.15  0.15   0.15  0.15  0.15  0.15  0.18  0.2    0.2   0.2   0.25   0.25  0.25  0.3   0.3   0.5   )
let candidate_count = 16

echo "row corner temp name w l nf iside_ua vgs_mv vth_mv vov_mv vdsat_mv gm_ms gm_id cgg_ff gds_us"

let c = 1
while c <= corner_count
  set corner = $corners[$&c]
  set temp = $temps[$&c]

* ==============================================================================
* Netlist
* ==============================================================================
* The netlist is written with echo and then sourced. circbyline lowercases its
* lines and so breaks the sky130A path. pdk_root must be given on the command
* line as -D pdk_root=... because the deck cannot read the environment.
  set deck = pair_{$corner}{$temp}.cir
  echo "* pair candidates $corner $temp" > $deck
  echo .lib "$pdk_root/sky130A/libs.tech/combined/sky130.lib.spice" $corner >> $deck
  echo .temp $temp >> $deck
  echo vsource s 0 0.25 >> $deck
  echo vds     d s 0.6  >> $deck
  echo vgs     g s 0.6  >> $deck
  let k = 1
  while k <= candidate_count
    echo x$names[$&k] d g s 0 sky130_fd_pr__nfet_01v8 w=$widths[$&k] l=$lengths[$&k] nf=1 m=1 >> $deck
    let k = k + 1
  end
  echo .end >> $deck
  source $deck

* ==============================================================================
* Sweep
* ==============================================================================
  foreach name $names
    set device = "@m.x{$name}.msky130_fd_pr__nfet_01v8"
    save {$device}[id] {$device}[gm] {$device}[gds] {$device}[cgg] {$device}[vth] {$device}[vdsat]
  end

  dc vgs 0.3 1.2 0.002

* ==============================================================================
* Figures at the target current
* ==============================================================================
  let k = 1
  while k <= candidate_count
    set name = $names[$&k]
    set device = "@m.x{$name}.msky130_fd_pr__nfet_01v8"
    let id_sweep    = {$device}[id]
    let gm_sweep    = {$device}[gm]
    let gds_sweep   = {$device}[gds]
    let cgg_sweep   = {$device}[cgg]
    let vth_sweep   = {$device}[vth]
    let vdsat_sweep = {$device}[vdsat]

    foreach fingers 8 12 16 20 24
      foreach iside 100 120 135
        let target = $iside*1e-6/$fingers
        meas dc vgs_at   when id_sweep=target
        meas dc gm_at    find gm_sweep    when id_sweep=target
        meas dc gds_at   find gds_sweep   when id_sweep=target
        meas dc cgg_at   find cgg_sweep   when id_sweep=target
        meas dc vth_at   find vth_sweep   when id_sweep=target
        meas dc vdsat_at find vdsat_sweep when id_sweep=target

        let vgs_mv   = 1e3*vgs_at
        let vth_mv   = 1e3*vth_at
        let vov_mv   = 1e3*(vgs_at - vth_at)
        let vdsat_mv = 1e3*vdsat_at
        let gm_ms    = 1e3*gm_at*$fingers
        let gm_id    = gm_at/target
        let cgg_ff   = 1e15*cgg_at*$fingers
        let gds_us   = 1e6*gds_at*$fingers
        echo "row $corner $temp $name $widths[$&k] $lengths[$&k] $fingers $iside {$&vgs_mv} {$&vth_mv} {$&vov_mv} {$&vdsat_mv} {$&gm_ms} {$&gm_id} {$&cgg_ff} {$&gds_us}"
      end
    end
    let k = k + 1
  end

  destroy all
  remcirc
  let c = c + 1
end
.endc

.end

* REMLIM device characterisation, sg13_lv_nmos 10/0.13 at 5 to 200 uA/um
* ============================================================================
* device.sp   sg13_lv_nmos figures against current density
* ============================================================================
* The device keeps the kit default pre_layout=1 (the gate overlap that the
* schematic cells get). Five fingers of 2 um in the order S D S D S D: two
* inner drain strips of 0.38 um and one end strip of 0.34 um, and likewise
* for the source, with perimeters that include the gate edges as the kit's
* own default formula counts them.

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xm d g s 0 sg13_lv_nmos w=10u l=0.13u ng=5 pre_layout=1
+ ad=2.2p as=2.2p pd=14.2u ps=14.2u

vd d 0 dc 0.6
vg g 0 dc 0.6
vs s 0 dc 0

* ----------------------------------------------------------------------------
* Neutralization dummy
* ----------------------------------------------------------------------------
* One cut-off finger of 2 um with drain and source tied in use. Gate and
* diffusion sit at the output common mode of a 0.5 V swing, bulk at 0.
* Each strip is an inner one (0.38 um) because the dummy's diffusion is a
* gate finger in the opposite drain.
xn nd ng ns 0 sg13_lv_nmos w=2u l=0.13u ng=1 pre_layout=1
+ ad=0.76p as=0.76p pd=4.76u ps=4.76u

vnd nd 0 dc {vdd-0.25}
vng ng 0 dc {vdd-0.25}
vns ns 0 dc {vdd-0.25}

* ----------------------------------------------------------------------------
* Density search and operating points
* ----------------------------------------------------------------------------
* Column 1 is V_DS = 0.6 V with source and bulk at 0, column 2 the same at
* V_DS = 1.2 V, and column 3 gives V_GS only with the source at the tail's
* 0.12 V (V_DS still 0.6 V). Each column sweeps the gate, interpolates V_GS
* at every density and repeats the operating point there, so that the op
* values come from the density itself and not from the sweep grid.

.control
set num_threads=1
set densities = ( 5 7 10 15 20 30 45 60 90 120 200 )
let width_um = 10
set worst_error = 0
set failures = 0

* dummy capacitances per um of dummy width
op
let dummy_um = 2
let cn_ff_um = (@n.xn.nsg13_lv_nmos[cgs] + @n.xn.nsg13_lv_nmos[cgd] + @n.xn.nsg13_lv_nmos[cgsol] + @n.xn.nsg13_lv_nmos[cgdol]) * 1e15 / dummy_um
let cn_gb_ff_um = @n.xn.nsg13_lv_nmos[cgb] * 1e15 / dummy_um
let cn_strip_ff_um = (@n.xn.nsg13_lv_nmos[cjd] + @n.xn.nsg13_lv_nmos[cbd]) * 1e15 / dummy_um
echo "cn_ff_um = $&cn_ff_um"
echo "cn_gb_ff_um = $&cn_gb_ff_um"
echo "cn_strip_ff_um = $&cn_strip_ff_um"

foreach column 1 2 3
  if $column = 1
    alter vs dc = 0
    alter vd dc = 0.6
    set suffix = ""
  end
  if $column = 2
    alter vs dc = 0
    alter vd dc = 1.2
    set suffix = "_vds12"
  end
  if $column = 3
    alter vs dc = 0.12
    alter vd dc = 0.72
    set suffix = "_sb"
  end

  * gate sweep
  dc vg 0.1 1.6 0.001
  let sweep_vgs = v(g) - v(s)
  let sweep_density = -i(vd) * 1e6 / width_um
  set sweep = $curplot

  foreach density $densities
    * interpolated gate voltage
    setplot $sweep
    let points = length(sweep_density)
    let below = sweep_density lt $density
    let k = floor(mean(below) * points + 0.5)
    set ok = 1
    if k < 1
      set ok = 0
    end
    if k > points - 1
      set ok = 0
    end

    if $ok = 1
      let j = k - 1
      let d0 = sweep_density[j]
      let d1 = sweep_density[k]
      let v0 = sweep_vgs[j]
      let v1 = sweep_vgs[k]
      let vgs_found = v0 + (v1 - v0) * ($density - d0) / (d1 - d0)
      let vgate = vgs_found + v(s)[0]
      set vgs_found = "$&vgs_found"
      alter vg dc = $&vgate

      * operating point at the density
      op
      let ids = @n.xm.nsg13_lv_nmos[ids]
      let error_pct = abs(ids * 1e6 / width_um - $density) / $density * 100
      if error_pct > $worst_error
        set worst_error = "$&error_pct"
      end
      if error_pct > 1
        set ok = 0
      end
    end

    if $ok = 0
      let failures = $failures + 1
      set failures = "$&failures"
      echo "vgs{$suffix}_$density = failed"
    else
      echo "vgs{$suffix}_$density = $vgs_found"
    end

    if $column < 3
      if $ok = 0
        echo "gmid{$suffix}_$density = failed"
        echo "ft_ghz{$suffix}_$density = failed"
        echo "gmro{$suffix}_$density = failed"
      else
        let gm = @n.xm.nsg13_lv_nmos[gm]
        let gds = @n.xm.nsg13_lv_nmos[gds]
        let cgg = @n.xm.nsg13_lv_nmos[cgg] + @n.xm.nsg13_lv_nmos[cgsol] + @n.xm.nsg13_lv_nmos[cgdol]
        let gmid = gm / ids
        let ft_ghz = gm / (2 * pi * cgg) / 1e9
        let gmro = gm / gds
        echo "gmid{$suffix}_$density = $&gmid"
        echo "ft_ghz{$suffix}_$density = $&ft_ghz"
        echo "gmro{$suffix}_$density = $&gmro"
      end
    end

    if $column = 1
      if $ok = 0
        echo "cgg_ff_um_$density = failed"
        echo "cgd_ff_um_$density = failed"
        echo "cdb_ff_um_$density = failed"
      else
        let cgg_ff_um = cgg * 1e15 / width_um
        let cgd_ff_um = (@n.xm.nsg13_lv_nmos[cgd] + @n.xm.nsg13_lv_nmos[cgdol]) * 1e15 / width_um
        let cdb_ff_um = (@n.xm.nsg13_lv_nmos[cjd] + @n.xm.nsg13_lv_nmos[cbd]) * 1e15 / width_um
        echo "cgg_ff_um_$density = $&cgg_ff_um"
        echo "cgd_ff_um_$density = $&cgd_ff_um"
        echo "cdb_ff_um_$density = $&cdb_ff_um"
      end
    end
  end
end

* convergence
* Every operating point must land within 1% of its density, so a point that
* did not converge cannot pass for the last point of the sweep.
if $failures > 0
  echo "op_density_error_pct = failed"
else
  echo "op_density_error_pct = $worst_error"
end
.endc

.end

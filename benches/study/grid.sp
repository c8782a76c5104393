study_dut settled grid of supplies, temperatures and input states at one process corner
.include point.inc
.include cell.spice

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0
va a 0 0
ven en 0 {vdd}
xdut a en x vdd vddh vss study_dut

.control
.include names.ctl

* Lists of supplies and temperatures come from names.ctl
* The temperature loop variable must not be named temp, because option temp then rejects its value.
foreach vdd_level $grid_vdd
  foreach vddh_level $grid_vddh
    foreach celsius $grid_temps
      option temp = $celsius
      alter vvdd dc = $vdd_level
      alter vvddh dc = $vddh_level
      alter ven dc = $vdd_level
      foreach state 0 1
        if $state = 1
          alter va dc = $vdd_level
        else
          alter va dc = 0
        end
        op
        echo "GRID $vdd_level $vddh_level $celsius a$state"
        print all
      end
    end
  end
end
echo "GRID done"
.endc
.end

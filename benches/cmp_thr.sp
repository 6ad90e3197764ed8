cmp15 threshold search at 20 MHz
.param vid=0 vicm=0.6
.csparam half={vdd/2}

* supplies and returns
vdda vdda0 0 {vdd}
rdda vdda0 vdda 0.5
vddd vddd0 0 {vdd}
rddd vddd0 vddd 0.5
rssa vssa 0 0.5
rssd vssd 0 0.5

* clock starts high, so the operating point is a reset
vclk clk_source 0 pulse({vdd} 0 25n 0.2n 0.2n 24.8n 50n)
rclk clk_source clk 50
ren vddd cmp_en 100

* input through the OTA's output impedance and load
vinp inp_source 0 {vicm+vid/2}
vinm inm_source 0 {vicm-vid/2}
rinp inp_source inp 2k
rinm inm_source inm 2k
cinp inp 0 1p
cinm inm 0 1p

* references
vrefp vrefp_source 0 0.8
vrefm vrefm_source 0 0.4
rrefp vrefp_source vrefp 50
rrefm vrefm_source vrefm 50

xcmp inp inm vrefp vrefm cmp_en clk h l vdda vddd vssa vssd cmp15

.control
set num_threads=1
save v(h) v(l)

* one step is two strobes at the same input, read just before the next rising edge
* a bracket end that never moved means no flip was seen on that side. The bracket reaches Vref,
* so a threshold past the redundancy's Vref/4 of error is still found and reaches the model.
foreach side 1 2
  if $side = 1
    set node = h
    set low = 0
    set high = 0.4
    set nominal = 0.1
  else
    set node = l
    set low = -0.4
    set high = 0
    set nominal = -0.1
  end
  set seen_low = 0
  set seen_high = 0

  let width = $high - $low
  set width = "$&width"
  while $width > 0.5m
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam vid = $middle
    reset
    tran 1n 99n
    let decision = v($node)[length(time) - 1]
    if decision > half
      set high = $middle
      set seen_high = 1
    else
      set low = $middle
      set seen_low = 1
    end
    let width = $high - $low
    set width = "$&width"
    destroy all
  end

  if $seen_low = 1 and $seen_high = 1
    let error_mv = 1000*(($low + $high)/2 - $nominal)
    if $side = 1
      echo "err_hi_mv = $&error_mv"
    else
      echo "err_lo_mv = $&error_mv"
    end
  else
    echo "no flip of $node between $low and $high"
  end
end
.endc
.end

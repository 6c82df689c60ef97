* div8_tspc maximum input frequency
.param fin=2.0e9
.param tedge=40p

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* CLOCK DRIVER
Vclk src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Rclk src drive 200
XDP clk drive vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN clk drive 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DIVIDER AND ITS LOAD
XDUT clk fb vdd 0 div8_tspc
XCOUNT fb count vdd 0 div4_tspc
Cfb fb 0 25f ; pfd fb input and the wire to it

.options method=trap
.control
set num_threads=1
let fmax = 0
let failed = 0
foreach f 1.6e9 2.0e9 2.2e9 2.4e9 2.6e9 2.8e9 3.0e9 3.3e9 3.6e9 4.0e9 4.4e9 4.8e9 5.2e9 5.6e9 6.0e9 6.5e9 7.0e9
  if failed = 0
    alterparam fin=$f
    reset
    let period = 1/$f
    let tstep = period/50
    let tstop = 60*period
    let tskip = 16*period
    tran $&tstep $&tstop $&tskip
    let half = v(vdd)[0]/2

    * count edges first, so that no measure below can fail
    let high = v(fb) gt half
    let last = length(high) - 1
    let rises = high[1,last]*(1 - high[0,last - 1])
    let count = mean(rises)*length(rises)
    let good = 1
    if count < 5 | count > 6
      let good = 0
    end

    * eight input periods between successive output edges
    if good = 1
      let k = 1
      dowhile k <= 5
        meas tran edge when v(fb)=$&half rise=$&k > /dev/null
        if k > 1
          if abs((edge - previous)/period - 8) > 0.1
            let good = 0
          end
        end
        let previous = edge
        let k = k + 1
      end
    end
    meas tran low min v(fb) > /dev/null
    meas tran peak max v(fb) > /dev/null
    if low > 0.1*v(vdd)[0] | peak < 0.9*v(vdd)[0]
      let good = 0
    end

    if good = 1
      let fmax = $f
    else
      let failed = 1
    end
  end
end
let fmax_ghz = fmax/1e9
echo "div8_fmax_ghz = $&fmax_ghz"
quit
.endc
.end

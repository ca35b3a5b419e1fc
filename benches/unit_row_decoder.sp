* unit_row_decoder
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* ADDRESS AND ENABLE DRIVERS
* Rows are visited as 0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8, one every 5 ns, so every
* address bit flips and each row is left by its complement. The address changes at the
* access start and wlen follows 1.0 ns later for 1.4 ns, as the delay chain gives at ss.
va1 a1_source vss pwl(0 0 6.000n 0 6.050n {vdd} 16.000n {vdd} 16.050n 0 26.000n 0 26.050n {vdd} 36.000n {vdd} 36.050n 0 46.000n 0 46.050n {vdd} 56.000n {vdd} 56.050n 0 66.000n 0 66.050n {vdd} 76.000n {vdd} 76.050n 0)
va2 a2_source vss pwl(0 0 6.000n 0 6.050n {vdd} 11.000n {vdd} 11.050n 0 16.000n 0 16.050n {vdd} 26.000n {vdd} 26.050n 0 31.000n 0 31.050n {vdd} 36.000n {vdd} 36.050n 0 46.000n 0 46.050n {vdd} 51.000n {vdd} 51.050n 0 56.000n 0 56.050n {vdd} 66.000n {vdd} 66.050n 0 71.000n 0 71.050n {vdd} 76.000n {vdd} 76.050n 0)
va3 a3_source vss pwl(0 0 6.000n 0 6.050n {vdd} 11.000n {vdd} 11.050n 0 16.000n 0 16.050n {vdd} 21.000n {vdd} 21.050n 0 26.000n 0 26.050n {vdd} 31.000n {vdd} 31.050n 0 36.000n 0 36.050n {vdd} 46.000n {vdd} 46.050n 0 51.000n 0 51.050n {vdd} 56.000n {vdd} 56.050n 0 61.000n 0 61.050n {vdd} 66.000n {vdd} 66.050n 0 71.000n 0 71.050n {vdd} 76.000n {vdd} 76.050n 0)
va4 a4_source vss pwl(0 0 6.000n 0 6.050n {vdd} 11.000n {vdd} 11.050n 0 16.000n 0 16.050n {vdd} 21.000n {vdd} 21.050n 0 26.000n 0 26.050n {vdd} 31.000n {vdd} 31.050n 0 36.000n 0 36.050n {vdd} 41.000n {vdd} 41.050n 0 46.000n 0 46.050n {vdd} 51.000n {vdd} 51.050n 0 56.000n 0 56.050n {vdd} 61.000n {vdd} 61.050n 0 66.000n 0 66.050n {vdd} 71.000n {vdd} 71.050n 0 76.000n 0 76.050n {vdd})
vwlen wlen_source vss pwl(0 0 2.000n 0 2.050n {vdd} 3.400n {vdd} 3.450n 0 7.000n 0 7.050n {vdd} 8.400n {vdd} 8.450n 0 12.000n 0 12.050n {vdd} 13.400n {vdd} 13.450n 0 17.000n 0 17.050n {vdd} 18.400n {vdd} 18.450n 0 22.000n 0 22.050n {vdd} 23.400n {vdd} 23.450n 0 27.000n 0 27.050n {vdd} 28.400n {vdd} 28.450n 0 32.000n 0 32.050n {vdd} 33.400n {vdd} 33.450n 0 37.000n 0 37.050n {vdd} 38.400n {vdd} 38.450n 0 42.000n 0 42.050n {vdd} 43.400n {vdd} 43.450n 0 47.000n 0 47.050n {vdd} 48.400n {vdd} 48.450n 0 52.000n 0 52.050n {vdd} 53.400n {vdd} 53.450n 0 57.000n 0 57.050n {vdd} 58.400n {vdd} 58.450n 0 62.000n 0 62.050n {vdd} 63.400n {vdd} 63.450n 0 67.000n 0 67.050n {vdd} 68.400n {vdd} 68.450n 0 72.000n 0 72.050n {vdd} 73.400n {vdd} 73.450n 0 77.000n 0 77.050n {vdd} 78.400n {vdd} 78.450n 0)
xdrive_a1 a1_source vss vss vbench vbench a1 sky130_fd_sc_hd__buf_1
xdrive_a2 a2_source vss vss vbench vbench a2 sky130_fd_sc_hd__buf_1
xdrive_a3 a3_source vss vss vbench vbench a3 sky130_fd_sc_hd__buf_1
xdrive_a4 a4_source vss vss vbench vbench a4 sky130_fd_sc_hd__buf_1
xdrive_wlen wlen_source vss vss vbench vbench wlen sky130_fd_sc_hd__buf_4
cwlen wlen vss 10f $ 50 um along the decoder

* DECODER
xrow a1 a2 a3 a4 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder

* WORD-LINE LOADS
* sixteen X devices of a row on precharged bit-lines, their cell-side nodes lumped
.subckt word_line_load wl bl vss
xx0  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx1  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx2  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx3  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx4  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx5  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx6  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx7  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx8  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx9  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx10 bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx11 bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx12 bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx13 bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx14 bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx15 bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
ccell cell vss 16f $ sixteen cell-side X nodes
cwire wl vss 8.8f $ 44 um across eight pairs
.ends
xload0  wl0  vbench vss word_line_load
xload1  wl1  vbench vss word_line_load
xload2  wl2  vbench vss word_line_load
xload3  wl3  vbench vss word_line_load
xload4  wl4  vbench vss word_line_load
xload5  wl5  vbench vss word_line_load
xload6  wl6  vbench vss word_line_load
xload7  wl7  vbench vss word_line_load
xload8  wl8  vbench vss word_line_load
xload9  wl9  vbench vss word_line_load
xload10 wl10 vbench vss word_line_load
xload11 wl11 vbench vss word_line_load
xload12 wl12 vbench vss word_line_load
xload13 wl13 vbench vss word_line_load
xload14 wl14 vbench vss word_line_load
xload15 wl15 vbench vss word_line_load

.tran 10p 81n 0 50p
.control
set num_threads=1
save v(vdd) v(wlen_source) v(a1) v(a2) v(a3) v(a4) v(wlen) v(xrow.pre12_0) v(xrow.pre12_1) v(xrow.pre12_2) v(xrow.pre12_3)
+ v(xrow.pre34_0) v(xrow.pre34_1) v(xrow.pre34_2) v(xrow.pre34_3) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
run
let vsup = v(vdd)[0]
let half = vsup/2
let low = vsup/10
let high = vsup*0.9
compose rows values 0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8

* EVERY ACCESS
* the selected line must pass 90% of vdd and every other line stay under 10%
let selected_min_v = vsup
let unselected_max_v = 0
let decode_ns = 0
let rise_ns = 0
let errors = 0
let margin_ns = 5

* Each measure reuses its name in every access, and a failed one keeps its old value, so
* every name is first set to a value that fails its check.
let k = 0
while k < 16
  let row = rows[k]
  let t_start = 1.2e-9 + 5e-9*k
  let t_stop = t_start + 4.6e-9
  let wlen_in = -1
  meas tran wlen_in when v(wlen_source)=$&half rise=1 td=$&t_start
  let wlen_up = -1
  meas tran wlen_up when v(wlen)=$&half rise=1 td=$&t_start

  * predecode lines that change must settle before wlen rises
  if k > 0
    let before = rows[k-1]
    let low_old = before - 4*floor(before/4)
    let low_new = row - 4*floor(row/4)
    let high_old = floor(before/4)
    let high_new = floor(row/4)
    let t_edge = t_start - 0.2e-9
    if low_old <> low_new
      let old_low = 1
      meas tran old_low when v(xrow.pre12_$&low_old)=$&low fall=1 td=$&t_edge
      let new_low = 1
      meas tran new_low when v(xrow.pre12_$&low_new)=$&high rise=1 td=$&t_edge
      if wlen_up-old_low < margin_ns*1e-9
        let margin_ns = (wlen_up-old_low)*1e9
      end
      if wlen_up-new_low < margin_ns*1e-9
        let margin_ns = (wlen_up-new_low)*1e9
      end
    end
    if high_old <> high_new
      let old_high = 1
      meas tran old_high when v(xrow.pre34_$&high_old)=$&low fall=1 td=$&t_edge
      let new_high = 1
      meas tran new_high when v(xrow.pre34_$&high_new)=$&high rise=1 td=$&t_edge
      if wlen_up-old_high < margin_ns*1e-9
        let margin_ns = (wlen_up-old_high)*1e9
      end
      if wlen_up-new_high < margin_ns*1e-9
        let margin_ns = (wlen_up-new_high)*1e9
      end
    end
  end
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let peak = half
    meas tran peak max v(wl$j) from=$&t_start to=$&t_stop
    if row = $j
      if peak < selected_min_v
        let selected_min_v = peak
      end
      if peak < high
        let errors = errors + 1
      end
      let up = 1
      meas tran up when v(wl$j)=$&half rise=1 td=$&t_start
      let up10 = 1
      meas tran up10 when v(wl$j)=$&low rise=1 td=$&t_start
      let up90 = 1
      meas tran up90 when v(wl$j)=$&high rise=1 td=$&t_start
      if (up-wlen_in)*1e9 > decode_ns
        let decode_ns = (up-wlen_in)*1e9
      end
      if (up90-up10)*1e9 > rise_ns
        let rise_ns = (up90-up10)*1e9
      end
    else
      if peak > unselected_max_v
        let unselected_max_v = peak
      end
      if peak > low
        let errors = errors + 1
        echo "row $&row selected: wl$j reaches $&peak V"
      end
    end
  end
  let k = k + 1
end
let select_ok = errors = 0
echo "select_ok = $&select_ok"
echo "errors = $&errors"
echo "selected_min_v = $&selected_min_v"
echo "unselected_max_v = $&unselected_max_v"
echo "decode_ns = $&decode_ns"
echo "rise_ns = $&rise_ns"
echo "margin_ns = $&margin_ns"
rusage all
.endc
.end

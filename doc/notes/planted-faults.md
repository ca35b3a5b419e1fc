# Planted faults

Each planted fault is a patch in tests/faults/ that `signoff run` applies to a copy of the
project, and each must turn a passing item into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| row_decoder_copied_input | predecode line 2 takes a2_n, as a copied line of line 0 would | row_decode |
| ablb_via_on_abl_track (signoff/array.toml) | a bit-line via moved onto the neighbouring track | lvs of array |
| drain_ignores_wake | DRAIN no longer goes back to ACTIVE when sleep_req falls | seq_bench |
| t1_stage_length | the four devices of the t1 stages drawn at L = 1.0 um, not 0.68 um | read_cq |

## The circuit fault that moves a figure of the model

The fault had to move a term of the timed model and be caught by read_cq or model_tcq. The
model bench sums terms measured along the real read path, so a slower block moves the model and
the extracted reference together and model_tcq cannot tell; read_cq has to. At ss and 1.62 V
the read takes 3.73 ns at -40 C and 3.67 ns at 125 C, so the slip must add about 1.3 ns, and it
must not stretch the access past the 10 ns cycle: a later t2 delays t3, and so the lockout's
reopening, by about twice its own delay, and an access that has not ended ignores the next
edge, which leaves the read unmeasured (a crash, not a catch).

Slips tried in the read_path block run of the model bench at ss, 1.62 V (deck of that run with
the slip in a copy of its netlist; T_SAE 1.83 ns and T_SENSE 0.32 ns without a slip):

| Slip | -40 C | 125 C | Outcome |
|---|---|---|---|
| Latch tail at L = 1.5 um, on the access bench | tcq +0.30 ns | tcq +0.39 ns | too little |
| Tail-enable first stage pull-down at L = 3 um | T_SENSE +0.70 ns | | too little |
| Tail-enable second stage pull-up at L = 1.5 um | T_SENSE +0.84 ns | | too little |
| Sense output pull-up at L = 1.5 um | T_SENSE +1.00, T_OUT +0.15 ns | T_SENSE +0.88, T_OUT +0.11 ns | too little |
| Latch NMOS pair at L = 1.5 um | T_SENSE +0.65 ns | T_SENSE +0.41 ns | too little |
| Latch NMOS pair at L = 3 um | the latch does not resolve | | a crash |
| Output driver a clkdlybuf4s50_1, not buf_2 | T_OUT +0.84 ns | | too little |
| Output driver a dlymetal6s6s_1 | T_OUT +0.42 ns | | too little |
| Output driver a dlygate4sd3_1 | the kit model fails its parameter check at ss | | a crash |
| Dummy word-line driver PMOS 0.546 um, not 5.46 um | T_SAE +0.73 ns | | too little |
| Dummy word-line loads at 4.2 um, not 0.42 um | T_SAE +0.27 ns | T_SAE +0.20 ns | too little |
| Development chain at L = 0.68 um, copied from the t1 stages | T_SAE +1.20 ns | T_SAE +1.18 ns | too little |
| Development chain at L = 1 um | T_SAE +2.23 ns | | the write's access runs past 10 ns |
| Rising path of the development chain at L = 1.5 um | T_SAE +2.80 ns | | the access runs past 10 ns |
| Last development stage's pull-up at L = 1.5 um | T_SAE +1.10 ns | T_SAE +0.95 ns | too little |
| t1 first-stage pull-down at L = 6.8 um | T_SAE +3.00 ns | | the access runs past 10 ns |
| t1 stages at L = 1.5 um | T_SAE +1.35, T_WL +1.35 ns | | taken |

The t1 stages were then run on the access bench at ss in a copy of the project (`signoff sim
signoff/tiadp10.toml access --corner ss`):

| t1 stage length | tcq -40 C | tcq 125 C | twrite -40 C | twrite 125 C | Wrong bits |
|---|---|---|---|---|---|
| 0.68 um (the design) | 3.733 | 3.669 | 3.135 | 3.220 | 0 |
| 1.36 um | 4.708 | 4.970 | 4.262 | 4.608 | 0 |
| 1.5 um | 5.091 | 5.283 | 4.582 | 4.962 | 0 |
| 1.68 um | not measured | not measured | | | the read after a read is ignored by the lockout |

At 1.5 um every read was right and read_cq failed at both temperatures, so that was the planted
fault on the plain netlists. The design's delay chain is unchanged.

## With the kit cells extracted

The tables above ran with the kit cells from the kit's plain netlists. With each kit cell from
Magic's extraction of its layout (note on kit-cell parasitics), the design reads in 4.846 ns at
-40 C and 4.623 ns at 125 C at ss, and the access takes longer before t1 and after it. At 1.5 um
the read at ss then no longer came within its window in the clean-clone CI of e637c70 (douta0 did
not rise by 9.5 ns after the edge), so read_cq gave no value and the fault was not caught. A copy
of the project with the stages at 1.0 um, on the access bench at ss:

| t1 stage length | tcq -40 C | tcq 125 C | twrite -40 C | twrite 125 C | Wrong bits |
|---|---|---|---|---|---|
| 0.68 um (the design, CI of e637c70) | 4.846 | 4.623 | 3.896 | 3.932 | 0 |
| 1.0 um | 5.358 | 5.190 | 4.458 | 4.513 | 0 |

At 1.0 um every read is right and read_cq fails at both temperatures, so that is the planted
fault now. It also fails write_time.

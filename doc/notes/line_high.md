# Line at VDDA before a row is selected

With the column source on and no row selected, nothing pulls the column line down, so it rises to
VDDA. When a row is then selected, the NMOS select passes the line up to about VDDA minus its
threshold onto the follower's source and n-well, while the drain sits on vsfd (0.5 V). The crossing
bench of the core alone, which started the first read with the line held at VDDA, put 1.676 V
across the follower's source and drain at ss and -40 C with VDDA at 3.63 V, 1.659 V at tt and
1.619 V at ff and 105 C, against the 1.5 V rating. In normal reads the pair stays near 1.25 V.

In normal operation the sequencer raises sel and col_en together, but a column source left on, a
level shifter that wakes up in the wrong state while VDDL is absent, or a row decoder that selects
no row can leave the line there.

## Fix

A dummy row in the column (cells/column.spice) keeps the line. Its select is on sel_b, so it is
closed whenever the column's row is not selected, and its follower is a copy of the pixel's with
the gate on vrst. With no row selected the line then rests where a selected row in reset would
hold it. During every read the keeper's select is open and its follower is off.

The line_high bench (benches/line_high.sp) runs the whole column with the column source on for
8 us before the row is selected, then two dark reads. The row line_high_follower_rating holds its
follower figure to 1.5 V at every corner.

| line_high bench | tt | ss_cold | ff_hot | ss, -40 C, VDDA 3.63 V |
|---|---|---|---|---|
| without the keeper | 1.494 V | 1.330 V | 1.618 V | 1.676 V |
| with the keeper | 1.262 V | 1.327 V | 1.150 V | 1.351 V |

These are runs of the bench on copies of the column with and without the two keeper devices, on
the tree before the amplifier's bias moved to 2 uA. The follower figure did not move with the bias
(tt 1.2617 V and ss at 3.63 V without the keeper 1.6755 V on both trees).

When sel_b falls at the start of a read, the select's gate kicked the small keeper node from the
clamp level to about 0.2 V below ground, which forward-biased its drain junction. A 60 fF MIM
capacitor on the node keeps it at 0.44 V or more (keeper_low_v of the line_high bench at tt,
ss_cold, ff_hot and ff at -40 C), and the keeper's largest pair is then 1.29 V (row
line_high_keeper_rating).

## Boost on the row select

With the keeper alone the line still climbed to 2.77 V before the select at ss_cold (VDDA
2.97 V). rst is high at idle, so the column source's boost ran as soon as col_en was high, and
the keeper would have had to sink 6.5 uA, which its select cannot pass at that gate drive. The
boost branch now has a third series switch, XBSEL on sel_b, the same size as XBRST and XBEN, so
the boost runs only while rst, col_en and sel are all high and the keeper sinks the 1 uA of the
main branch alone. In a sequencer read sel and col_en rise together, so the boost still runs
for the first microsecond of reset. sel_b is a port of csrc and of the drawn core, labelled on
Metal3 at the lower edge of the column source next to rst_b.

| line_high bench | ss_cold, boost on col_en | ss_cold, boost on sel | tt, boost on col_en | tt, boost on sel |
|---|---|---|---|---|
| line at the select (line_select) | 2.774 V | 1.708 V | 1.795 V | 1.588 V |
| sf_stress_v | 1.327 V | 1.317 V | 1.262 V | 1.251 V |
| keeper_stress_v | 1.292 V | 1.196 V | 1.251 V | 1.084 V |
| keeper_low_v | 0.466 V | 0.467 V | 0.455 V | 0.457 V |
| reset_shift_mv | -9.37 | -4.73 | -0.32 | -0.25 |

Each column is one run of the line_high bench by signoff sim on the extracted core, the boost on
col_en on the tree of commit 5205aaf and the boost on sel on the tree with XBSEL. At ss_cold the
first dark read after the idle still has its reset level 4.7 mV off the second one. This has not
been looked into.

The read bench at tt on the tree with XBSEL gives a ratio of 10.405, read_time_us 6.207,
sf_stress_v 1.250 V and 98.87 uW, where CI's run of commit 216bea3 gave 10.41, 6.207 us, 1.25 V
and 98.87 uW, so the boost settles the line during reset as before. The core-alone cg bench
(signoff run of signoff/column_core.toml on the tree with XBSEL) gives 190.06, 185.36 and
193.09 uV/e- at tt, ss_cold and ff_hot, against 190.1, 185.3 and 192.8 uV/e- in that CI run.
The noise bench at tt gives 1.816 e- rms (read_noise_e), against 1.811 e- rms in that CI run.

The floating node between XBSEL and XBEN cost the core benches their DC operating point. The
design note on the operating point after failed source stepping gives the cause and the change
to those benches.

## Tried and dropped

- A longer select device. The pair falls from 1.676 V at L 0.45 um to 1.454 V at 1.6 um, but at
  ss_cold and 2.97 V the select then cannot pass the reset boost, and the sense node lands 46 mV
  high.
- A wider follower. At W 1 um the pair is still 1.510 V at ss and -40 C, for three times the gate
  area and its gate current.
- A select level below VDDA. The pair falls by about 0.5 V for each volt taken off the select's
  high level, but at 2.97 V the select needs the whole of VDDA, so this would need a rail of about
  min(VDDA, 3.1 V) that the column does not have.
- A resistive load or clamp on the line does not help when the line is already at VDDA at the
  select, which is what the core-alone bench forced.

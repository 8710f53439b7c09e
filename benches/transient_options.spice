* Transient options for decks that hold the sequencer's kit cells

* Tighten the truncation-error test (trtol 1 against the default 7) so that clock edges are
* resolved in steps of tens of picoseconds. The kit cells carry no junction areas, so the
* floating keeper nodes inside each flip-flop hold almost no charge; with 0.2 ns steps across
* an edge their charge sharing onto the master node is overstated by a factor of about 20,
* and a flop misses or gains a count depending on the step limit. Gear and bypass stay for
* speed: the tighter test alone was enough at every corner and step limit tried.
.options method=gear bypass=1 trtol=1

* gcopy: output copy of a unit memory, a class AB inverter whose gate sits on a memory's
* gate; it sinks a times the memory's current from its drain. a is the coefficient,
* a width ratio to gmem at the same L (baksif/synth.py prints one row per connection).
.subckt gcopy vdda vss g d a=1
* same L and Wp/Wn as gmem, so its quiescent point and ratio follow the memory's
XMP d g vdda vdda sg13_lv_pmos w={24u*a} l=3u
XMN d g vss vss sg13_lv_nmos w={6u*a} l=3u
.ends gcopy

import pathlib

from schematic import *

HERE = pathlib.Path(__file__).resolve().parent.parent
P = dict(cc="3.6e-6", rf_l="38e-6", rc_l="96e-6", cd="11.5e-6", ch="14e-6", sink_w="15u", sink_l="1u")
devs = [
    cap("CC", "rf", "b", P["cc"], P["cc"], note="coupling, 3x base node capacitance"),
    res("RF", "base", "b", "0.5e-6", P["rf_l"], note="20 kohm base feed"),
    npn("QF", "vdet", "b", "out", note="follower rectifier"),
    res("RC", "vdd", "vdet", "0.5e-6", P["rc_l"], note="drops 0.5 V, keeps VCE low"),
    cap("CD", "vdet", "gnd", P["cd"], P["cd"], note="collector bypass"),
    mos("MS", "sg13_lv_nmos", "out", "sink", "gnd", "gnd", P["sink_w"], P["sink_l"], ng=2, note="15 uA sink, 1.5x bias copy"),
    cap("CH", "out", "gnd", P["ch"], P["ch"], note="hold, 30 mV/ns droop"),
]
write(HERE / "lp60_detector.sch", ["rf", "base", "sink", "out", "vdd", "gnd"], devs)

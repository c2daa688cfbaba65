#!/usr/bin/env python3
# ==========================================================================
#  flip_control.py -- flip-control schematics and symbols
# ==========================================================================
"""Write the flip-control leaf schematics and symbols of heron-current."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from schgen import Schematic, Device, nmos, pmos, symbol_text, check, KIT  # noqa: E402

SCH = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / "sch"
SCH.mkdir(parents=True, exist_ok=True)
L = "0.45u"


def cap(name, top, bottom, side, note, column, row):
    return Device(name, "cmim", {"c0": top, "c1": bottom},
                  f" model=cap_cmim w={side} l={side} m=1 spiceprefix=X", note, row, column)


def rppd(name, top, bottom, length, note, column, row):
    return Device(name, "rppd", {"P": top, "M": bottom},
                  f" w=0.5e-6 l={length} model=rppd body=VSSA spiceprefix=X b=0 m=1", note, row, column)


def wire(name, net, value, note, column, row="bottom"):
    return Device(name, "cpara", {"c0": net, "c1": "VSSA"},
                  f" model=cparasitic C={value} spiceprefix=X", note, row, column)


def sub(name, kind, nets, column, row="top", attrs=""):
    return Device(name, kind, nets, attrs, "", row, column)


# ==========================================================================
#  Symbols
# ==========================================================================

SYMBOLS = {
    "direction_arbiter": ([("UP", "in"), ("DOWN", "in"), ("ARMED", "in")],
                          [("GRANT_UP", "out"), ("GRANT_DOWN", "out"), ("START_N", "out")], None),
    "blanking_timer": ([("IBN", "in"), ("START_UP", "in"), ("START_DOWN", "in"), ("START_N", "in")],
                       [("ARMED", "out")], None),
    "toggle_flop": ([("CKB", "in")], [("Q", "out"), ("QB", "out")], None),
    "gate_driver": ([("ON", "in"), ("EN", "in"), ("OFF", "in")], [("G", "out"), ("GB", "out")],
                    {"wg": "12u", "wgb": "16u"}),
}


def write_symbols():
    for name, (left, right, params) in SYMBOLS.items():
        (SCH / f"{name}.sym").write_text(symbol_text(name, left, right, params=params))


# ==========================================================================
#  Direction arbiter
# ==========================================================================

def arbiter():
    s = Schematic("direction_arbiter", "trigger latches for CPH and CPL, CPH first")
    for net, d in [("VDDA", "io"), ("VSSA", "io"), ("UP", "i"), ("DOWN", "i"), ("ARMED", "i"),
                   ("GRANT_UP", "o"), ("GRANT_DOWN", "o"), ("START_N", "o")]:
        s.port(net, d)
    V, G = "VDDA", "VSSA"
    s.section("Up latch", 0)
    s.add(pmos("MPUX", "up_n", "down_n", V, V, "4u", L, "cross-coupling, resets up_n when down wins", 0))
    s.add(nmos("MNUX", "up_n", "down_n", "n_u", G, "3u", L, "up stack twice the down stack: CPH first", 0))
    s.add(pmos("MPUE", "up_n", "ARMED", V, V, "2u", L, "releases the latch while blanked", 1))
    s.add(nmos("MNUR", "n_u", "UP", "r_u", G, "3u", L, "CPH input, up stack 3u", 1))
    s.add(pmos("MPUR", "p_u", "UP", V, V, "2u", L, "CPH input pull-up", 2))
    s.add(nmos("MNUH", "n_u", "GRANT_UP", "r_u", G, "1u", L, "hold, keeps a narrow CPH pulse", 2))
    s.add(pmos("MPUH", "up_n", "GRANT_UP", "p_u", V, "2u", L, "hold, series with the CPH pull-up", 3))
    s.add(nmos("MNUE", "r_u", "ARMED", G, G, "3u", L, "armed enable at the rail", 3))
    s.add(pmos("MPUF", "GRANT_UP", "up_n", "down_n", V, "4u", L, "output fed from down_n, rises only on a decision", 4))
    s.add(nmos("MNUF", "GRANT_UP", "up_n", G, G, "1u", L, "output pull-down", 4))
    s.section("Down latch", 5)
    s.add(pmos("MPDX", "down_n", "up_n", V, V, "4u", L, "cross-coupling, resets down_n when up wins", 5))
    s.add(nmos("MNDX", "down_n", "up_n", "n_d", G, "1.5u", L, "down stack at half width: CPH first", 5))
    s.add(pmos("MPDE", "down_n", "ARMED", V, V, "2u", L, "releases the latch while blanked", 6))
    s.add(nmos("MNDR", "n_d", "DOWN", "r_d", G, "1.5u", L, "CPL input, half the up width", 6))
    s.add(pmos("MPDR", "p_d", "DOWN", V, V, "2u", L, "CPL input pull-up", 7))
    s.add(nmos("MNDH", "n_d", "GRANT_DOWN", "r_d", G, "1u", L, "hold, keeps a narrow CPL pulse", 7))
    s.add(pmos("MPDH", "down_n", "GRANT_DOWN", "p_d", V, "2u", L, "hold, series with the CPL pull-up", 8))
    s.add(nmos("MNDE", "r_d", "ARMED", G, G, "1.5u", L, "armed enable at the rail", 8))
    s.add(pmos("MPDF", "GRANT_DOWN", "down_n", "up_n", V, "4u", L, "output fed from up_n, rises only on a decision", 9))
    s.add(nmos("MNDF", "GRANT_DOWN", "down_n", G, G, "1u", L, "output pull-down", 9))
    s.section("Either grant", 10)
    s.add(pmos("MPS1", "start_p", "GRANT_UP", V, V, "4u", L, "series pair at twice N", 10))
    s.add(nmos("MNS1", "START_N", "GRANT_UP", G, G, "2u", L, "falls first, in the flip path", 10))
    s.add(pmos("MPS2", "START_N", "GRANT_DOWN", "start_p", V, "4u", L, "series pair at twice N", 11))
    s.add(nmos("MNS2", "START_N", "GRANT_DOWN", G, G, "2u", L, "falls first, in the flip path", 11))
    return s


# ==========================================================================
#  Blanking timer
# ==========================================================================

def timer():
    s = Schematic("blanking_timer", "blanking one-shot, MIM ramp into a pair with hysteresis")
    for net, d in [("VDDA", "io"), ("VSSA", "io"), ("IBN", "i"), ("START_UP", "i"), ("START_DOWN", "i"),
                   ("START_N", "i"), ("ARMED", "o")]:
        s.port(net, d)
    V, G = "VDDA", "VSSA"
    s.section("Bias from IBN", 0)
    s.add(nmos("MNBD", "IBN", "IBN", G, G, "2u", "4u", "IBN diode, 1 uA, long for matching", 0))
    s.add(pmos("MPBD", "mirror", "mirror", V, V, "2u", "4u", "PMOS diode, 0.5 uA", 0))
    s.add(nmos("MNBM", "mirror", "IBN", G, G, "1u", "4u", "half of IBN into the PMOS diode", 1))
    s.add(pmos("MPBC", "charge", "mirror", V, V, "1u", "4u", "0.25 uA ramp current", 1))
    s.add(pmos("MPBR", "reference", "mirror", V, V, "2u", "4u", "0.5 uA into the reference", 2))
    s.add(pmos("MPBT", "tail", "mirror", V, V, "2u", "4u", "0.5 uA pair tail", 3))
    s.section("Ramp", 4)
    s.add(pmos("MPSW", "timer", "hold", "charge", V, "0.5u", L, "stops the ramp while armed", 4))
    s.add(cap("CT", "timer", G, "14e-6", "0.30 pF, 0.5 V in 600 ns at 0.25 uA", 4, "bottom"))
    s.add(nmos("MNDU", "timer", "START_UP", G, G, "4u", L, "empties 0.3 pF within the grant", 5))
    s.add(nmos("MNDD", "timer", "START_DOWN", G, G, "4u", L, "empties 0.3 pF within the grant", 6))
    s.section("Reference with hysteresis", 7)
    s.add(rppd("R1", "reference", "tap", "1122e-6", "rppd 1.12 mm: reference set by RC with CT", 7, "bottom"))
    s.add(rppd("R2", "tap", G, "120e-6", "rppd 0.12 mm, 10 % hysteresis step", 8, "bottom"))
    s.add(nmos("MNHY", "tap", "expired", G, G, "0.5u", L, "lowers the reference once expired", 9))
    s.add(cap("CTAP", "tap", G, "7e-6", "80 fF: the hysteresis step settles in about 5 ns", 8, "top"))
    s.section("Pair", 10)
    s.add(pmos("MP1", "sense", "timer", "tail", V, "4u", "2u", "W/L 4/2: pair on the ramp", 10))
    s.add(nmos("MN3", "sense", "sense", G, G, "1u", "2u", "mirror diode", 10))
    s.add(pmos("MP2", "above", "reference", "tail", V, "4u", "2u", "W/L 4/2: pair on the reference", 11))
    s.add(nmos("MN4", "above", "sense", G, G, "1u", "2u", "mirror output", 11))
    s.add(cap("CAB", "above", G, "7e-6", "80 fF: the pair output swings with real capacitance", 12, "bottom"))
    s.add(nmos("MNFU", "above", "START_UP", G, G, "2u", L, "clears the pair output in the grant", 13))
    s.add(nmos("MNFD", "above", "START_DOWN", G, G, "2u", L, "clears the pair output in the grant", 14))
    s.section("Level shift to logic", 15)
    s.add(pmos("MPO1", "expired_n", "mirror", V, V, "1u", "4u", "0.25 uA load, no crowbar while armed", 15))
    s.add(nmos("MNO1", "expired_n", "above", G, G, "1u", L, "threshold near 0.8 V on the pair output", 15))
    s.add(pmos("MPKO", "expired_n", "expired", V, V, "0.3u", "4u", "keeper, holds the idle level without bias", 16))
    s.add(cap("COB", V, "expired_n", "7e-6", "holds expired_n up on the supply ramp", 16, "bottom"))
    s.add(pmos("MPFO", "expired_n", "START_N", V, V, "1u", L, "clears expired in the grant", 17))
    s.add(pmos("MPO2", "expired", "expired_n", V, V, "1u", L, "lifts expired and its 80 fF in about 2 ns", 18))
    s.add(nmos("MNO2", "expired", "expired_n", G, G, "0.5u", L, "expired falls in the grant, off the flip path", 18))
    s.add(cap("CEX", "expired", G, "7e-6", "80 fF: expired closes both loops at ns, not ps", 17, "bottom"))
    s.section("Latch", 19)
    s.add(pmos("MPB1", "blank_1", "hold", V, V, "4u", L, "series pull-up, lifts blank against CPO", 19))
    s.add(nmos("MNB1", "blank", "hold", G, G, "1u", L, "empties blank and CPO in about 2 ns", 19))
    s.add(pmos("MPB2", "blank", "expired", "blank_1", V, "4u", L, "series pull-up", 20))
    s.add(nmos("MNB2", "blank", "expired", G, G, "2u", L, "sets the latch on expiry", 20))
    s.add(cap("CPO", V, "blank", "7e-6", "power-on: blank follows the supply ramp", 21, "bottom"))
    s.add(pmos("MPT1", "hold_1", "blank", V, V, "4u", L, "three series P at 4u", 22))
    s.add(nmos("MNT1", "hold", "blank", G, G, "1u", L, "hold carries only gates", 22))
    s.add(pmos("MPT2", "hold_2", "START_DOWN", "hold_1", V, "4u", L, "three series P at 4u", 23))
    s.add(nmos("MNT2", "hold", "START_DOWN", G, G, "2u", L, "clears the latch on a grant", 23))
    s.add(pmos("MPT3", "hold", "START_UP", "hold_2", V, "4u", L, "three series P at 4u", 24))
    s.add(nmos("MNT3", "hold", "START_UP", G, G, "2u", L, "clears the latch on a grant", 24))
    s.add(pmos("MPA", "ARMED", "blank", V, V, "4u", L, "drives both arbiter enables", 25))
    s.add(nmos("MNA", "ARMED", "blank", G, G, "2u", L, "falls only once blank is up", 25))
    return s


# ==========================================================================
#  Toggle flip-flop
# ==========================================================================

def toggle():
    s = Schematic("toggle_flop", "toggle flip-flop on the falling edge of CKB")
    for net, d in [("VDDA", "io"), ("VSSA", "io"), ("CKB", "i"), ("Q", "o"), ("QB", "o")]:
        s.port(net, d)
    V, G = "VDDA", "VSSA"
    s.add(pmos("MPCK", "ck", "CKB", V, V, "2u", L, "clock inverter, P twice N", 0))
    s.add(nmos("MNCK", "ck", "CKB", G, G, "1u", L, "clock inverter", 0))
    s.section("Master, open while CKB is high", 1)
    s.add(pmos("MPM1", "QB", "ck", "master", V, "1.2u", L, "master transmission gate", 1))
    s.add(nmos("MNM1", "QB", "CKB", "master", G, "0.6u", L, "master transmission gate", 1))
    s.add(pmos("MPM2", "master_b", "master", V, V, "1.2u", L, "master inverter", 2))
    s.add(nmos("MNM2", "master_b", "master", G, G, "0.6u", L, "master inverter", 2))
    s.add(pmos("MPM3", "mp", "master_b", V, V, "0.6u", L, "weak clocked keeper", 3))
    s.add(nmos("MNM3", "mn", "master_b", G, G, "0.3u", L, "weak clocked keeper", 3))
    s.add(pmos("MPM4", "master", "CKB", "mp", V, "0.6u", L, "keeper clock", 4))
    s.add(nmos("MNM4", "master", "ck", "mn", G, "0.3u", L, "keeper clock", 4))
    s.section("Slave, open while CKB is low", 5)
    s.add(pmos("MPS1", "master_b", "CKB", "slave", V, "2u", L, "slave gate, P first on CKB", 5))
    s.add(nmos("MNS1", "master_b", "ck", "slave", G, "1u", L, "slave gate", 5))
    s.add(pmos("MPQ", "Q", "slave", V, V, "4u", L, "drives the drivers and the wire", 6))
    s.add(nmos("MNQ", "Q", "slave", G, G, "2u", L, "drives the drivers and the wire", 6))
    s.add(pmos("MPQB", "QB", "Q", V, V, "4u", L, "drives the drivers and the wire", 7))
    s.add(nmos("MNQB", "QB", "Q", G, G, "2u", L, "drives the drivers and the wire", 7))
    s.add(pmos("MPS3", "sp", "Q", V, V, "0.6u", L, "weak clocked keeper", 8))
    s.add(nmos("MNS3", "sn", "Q", G, G, "0.3u", L, "weak clocked keeper", 8))
    s.add(pmos("MPS4", "slave", "ck", "sp", V, "0.6u", L, "keeper clock", 9))
    s.add(nmos("MNS4", "slave", "CKB", "sn", G, "0.3u", L, "keeper clock", 9))
    return s


# ==========================================================================
#  Gate driver
# ==========================================================================

def driver():
    s = Schematic("gate_driver", "gated driver for one T-switch pair")
    for net, d in [("VDDA", "io"), ("VSSA", "io"), ("ON", "i"), ("EN", "i"), ("OFF", "i"), ("G", "o"), ("GB", "o")]:
        s.port(net, d)
    V, G = "VDDA", "VSSA"
    s.section("Close only once the other pair is open", 0)
    s.add(pmos("MPA", "open", "ON", V, V, "4u", L, "breaks the pair, in the flip path", 0))
    s.add(nmos("MNC", "open", "OFF", "stack_1", G, "3u", "3u", "L 3u: slow make, sets the 1 to 2 ns gap", 0))
    s.add(pmos("MPB", "open", "EN", V, V, "2u", L, "range gate", 1))
    s.add(nmos("MNA", "stack_1", "ON", "stack_2", G, "3u", L, "stacked N", 1))
    s.add(pmos("MPC", "open", "OFF", V, V, "2u", L, "other pair's P gate", 2))
    s.add(nmos("MNB", "stack_2", "EN", G, G, "3u", L, "stacked N", 2))
    s.section("Outputs", 3)
    s.add(pmos("MPG", "G", "open", V, V, "wg", L, "wg: N gates of the quad", 3))
    s.add(nmos("MNG", "G", "open", G, G, "\\{wg/2\\}", L, "half of wg", 3))
    s.add(pmos("MPI", "closed", "open", V, V, "2u", L, "taper to the P gate driver", 4))
    s.add(nmos("MNI", "closed", "open", G, G, "1u", L, "taper to the P gate driver", 4))
    s.add(pmos("MPGB", "GB", "closed", V, V, "wgb", L, "wgb: P gates of the quad", 5))
    s.add(nmos("MNGB", "GB", "closed", G, G, "\\{wgb/2\\}", L, "half of wgb", 5))
    return s


# ==========================================================================
#  Flip control
# ==========================================================================

def flip_control():
    s = Schematic("flip_control", "trigger latches, blanking, phase, gate drive, counts")
    for net, d in [("VDDA", "io"), ("VSSA", "io"), ("CPH", "i"), ("CPL", "i"), ("RNG", "i"), ("IBN", "i"),
                   ("FLIP_UP", "o"), ("FLIP_DN", "o"), ("RANGE", "o"), ("SH0", "o"), ("SH0B", "o"), ("SH1", "o"),
                   ("SH1B", "o"), ("SL0", "o"), ("SL0B", "o"), ("SL1", "o"), ("SL1B", "o")]:
        s.port(net, d)
    V, G = "VDDA", "VSSA"
    s.section("Trigger latches and blanking", 0)
    s.add(sub("xarbiter", "direction_arbiter", {"VDDA": V, "VSSA": G, "UP": "CPH", "DOWN": "CPL", "ARMED": "armed",
                                                 "GRANT_UP": "grant_up", "GRANT_DOWN": "grant_down",
                                                 "START_N": "start_n"}, 0))
    s.add(sub("xtimer", "blanking_timer", {"VDDA": V, "VSSA": G, "IBN": "IBN", "START_UP": "grant_up",
                                           "START_DOWN": "grant_down", "START_N": "start_n", "ARMED": "armed"}, 1))
    s.add(wire("CWGU", "grant_up", "3f", "wire to the timer and flip-flops", 0))
    s.add(wire("CWGD", "grant_down", "3f", "wire to the timer and flip-flops", 1))
    s.add(wire("CWST", "start_n", "3f", "wire to the phase flip-flop", 2))
    s.add(wire("CWAR", "armed", "3f", "wire from the timer", 3))
    s.section("Phase and counts", 2)
    s.add(sub("xphase", "toggle_flop", {"VDDA": V, "VSSA": G, "CKB": "start_n", "Q": "phase", "QB": "phase_b"}, 2))
    s.add(sub("xup", "toggle_flop", {"VDDA": V, "VSSA": G, "CKB": "grant_up", "Q": "FLIP_UP", "QB": "count_up_n"}, 3))
    s.add(sub("xdown", "toggle_flop", {"VDDA": V, "VSSA": G, "CKB": "grant_down", "Q": "FLIP_DN",
                                       "QB": "count_down_n"}, 4))
    s.add(wire("CWPH", "phase", "5f", "wire to both quads", 4))
    s.add(wire("CWPB", "phase_b", "5f", "wire to both quads", 5))
    s.section("Gate drivers, high quad then low quad", 5)
    s.add(sub("xdrive_h0", "gate_driver", {"VDDA": V, "VSSA": G, "ON": "phase_b", "EN": "range_hi", "OFF": "SH1B",
                                           "G": "SH0", "GB": "SH0B"}, 5, attrs=" wg=12u wgb=16u"))
    s.add(sub("xdrive_h1", "gate_driver", {"VDDA": V, "VSSA": G, "ON": "phase", "EN": "range_hi", "OFF": "SH0B",
                                           "G": "SH1", "GB": "SH1B"}, 6, attrs=" wg=12u wgb=16u"))
    s.add(sub("xdrive_l0", "gate_driver", {"VDDA": V, "VSSA": G, "ON": "phase_b", "EN": "range_lo", "OFF": "SL1B",
                                           "G": "SL0", "GB": "SL0B"}, 7, attrs=" wg=2u wgb=2u"))
    s.add(sub("xdrive_l1", "gate_driver", {"VDDA": V, "VSSA": G, "ON": "phase", "EN": "range_lo", "OFF": "SL0B",
                                           "G": "SL1", "GB": "SL1B"}, 8, attrs=" wg=2u wgb=2u"))
    s.section("Range select", 9)
    s.add(pmos("MPR1", "range_lo", "RNG", V, V, "2u", L, "range logic, P twice N", 9))
    s.add(nmos("MNR1", "range_lo", "RNG", G, G, "1u", L, "range logic", 9))
    s.add(pmos("MPR2", "range_hi", "range_lo", V, V, "2u", L, "range logic, P twice N", 10))
    s.add(nmos("MNR2", "range_hi", "range_lo", G, G, "1u", L, "range logic", 10))
    s.add(pmos("MPR3", "RANGE", "range_lo", V, V, "4u", L, "drives the down-shifter and wire", 11))
    s.add(nmos("MNR3", "RANGE", "range_lo", G, G, "2u", L, "drives the down-shifter and wire", 11))
    return s


if __name__ == "__main__":
    write_symbols()
    for build in (arbiter, timer, toggle, driver, flip_control):
        schematic = build()
        text = schematic.text()
        problems = check(schematic)
        if problems:
            print(schematic.name, "\n".join(problems[:20]))
            raise SystemExit(1)
        (SCH / f"{schematic.name}.sch").write_text(text)
        print("wrote", schematic.name, len(schematic.wires), "wires")

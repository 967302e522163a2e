#!/usr/bin/env python3
"""Device tables of the four HOOP leaf cells; `python3 design/cells.py` types out design/CELL.sch."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from schematic import cmim, nmos, pmos, rppd, rsil, write  # noqa: E402

u = 1e-6


def lna():
    ports = [("VDD", "inout"), ("VSS", "inout"), ("ENB", "in"), ("VBL", "in"), ("RFI", "in"), ("S1", "inout"),
             ("D1", "inout"), ("L2", "inout"), ("S2", "inout"), ("OUT", "out")]
    devices = [
        # rail header
        pmos("MH", "VDDL", "ENB", "VDD", w=160 * u, ng=32, why="header, 25 mV drop at the 4.8 mA that RD1 and RD2 draw"),
        cmim("CDL", "VDDL", "VSS", 4e-12, why="LNA rail decoupling"),

        # stage 1
        cmim("CIN", "RFI", "G1", 5e-12, why="input DC block, 8 ohm at 4 GHz"),
        nmos("M1", "D1", "G1", "S1", w=400 * u, ng=80, why="gm1 near 60 mS at 5 mA, so gm1 x 50 ohm is 3 (at 240u it was 52 mS)"),
        rppd("RF1", "D1", "G1", 520, w=4 * u, why="sets Rin near 50 ohm with gm1, and the self-bias. Large for its noise (NF 6.2 dB at ss_hot with 280 ohm)"),
        rppd("RD1", "VDDL", "D1", 210, w=4 * u, why="half of the stage current"),
        pmos("MA1", "D1", "VBL", "VDD", w=120 * u, ng=60, l=0.26 * u, why="assist, 60 x the VBL diode, 3 mA, holds gm1 and the noise figure at ss_hot"),

        # stage 2
        cmim("CDC2", "L2", "G2", 2e-12, why="inter-stage DC block, each stage self-biases"),
        nmos("M2", "OUT", "G2", "S2", w=200 * u, ng=40, why="3.9 mA stage, wide so that stage 2 adds little noise once its gain is cut"),
        rppd("RF2", "OUT", "G2", 600, w=2 * u, why="shunt feedback, sets the self-bias and the gain flatness"),
        rppd("RD2", "VDDL", "OUT", 360, w=4 * u, why="two fifths of the stage current"),
        rppd("RLD", "OUT", "LD", 80, w=4 * u, why="AC load, takes the excess gain out of stage 2 with no DC drop, LNA about 12.5 dB at tt"),
        cmim("CLD", "LD", "VSS", 2e-12, why="DC block of RLD, 20 ohm at 4 GHz"),
        pmos("MA2", "OUT", "VBL", "VDD", w=90 * u, ng=45, l=0.26 * u, why="assist, 45 x the VBL diode, 2.25 mA"),
    ]
    return ports, devices


def mixer():
    ports = [("VDD", "inout"), ("VSS", "inout"), ("RF", "in"), ("LOP", "in"), ("LON", "in"), ("VBM", "in"),
             ("VBP", "in"), ("VBPC", "in"), ("VBLO", "in"), ("IFP", "out"), ("IFN", "out"), ("X", "inout"),
             ("S3", "inout")]
    devices = [
        # transconductor
        cmim("CC", "RF", "G3", 0.6e-12, why="coupling, corner near 220 MHz with RB, large against the 80 fF of G3 wiring in the drawn core"),
        rppd("RB", "VBM", "G3", 600, w=1 * u, why="bias feed from VBM, low so that the LNA output's 20 MHz ripple through CC barely moves G3; 9 x CC's reactance at 4 GHz"),
        nmos("M3", "X", "G3", "S3", w=60 * u, ng=20, why="2 mA, 20 x the VBM replica"),
        rppd("RS", "S3", "VSS", 40, w=8 * u, why="degeneration, 70 mV at 1.8 mA, linearises M3; rppd, whose value barely moves with temperature"),

        # switching pair
        nmos("M4", "IFN", "LOP", "X", w=20 * u, ng=10, why="0.5 mA each at the LO crossing, 10 x the VBLO replica"),
        nmos("M5", "IFP", "LON", "X", w=20 * u, ng=10, why="matched to M4"),
        rppd("RLOP", "LOP", "VBLO", 2000, w=1 * u, why="LO pin self-bias, 20 ns with a 10 pF coupling capacitor"),
        rppd("RLON", "LON", "VBLO", 2000, w=1 * u, why="LO pin self-bias"),

        # cascoded bleed
        pmos("M6", "Y", "VBP", "VDD", w=160 * u, ng=40, l=0.5 * u, why="1 mA bleed, half of M3, 20 x the VBP diode"),
        pmos("M6C", "X", "VBPC", "Y", w=40 * u, ng=20, why="cascode, keeps node X small and the bleed stiff, wide for a low VSD"),
        cmim("CBP", "VBP", "VDD", 1e-12, why="holds VSG of M6 against supply ripple"),
        cmim("CBPC", "VBPC", "VDD", 1e-12, why="holds the cascode gate to VDD"),

        # loads
        rppd("RL1", "VDD", "IFP", 500, w=2 * u, why="mixer gain after the LNA cut, 0.25 V drop"),
        rppd("RL2", "VDD", "IFN", 500, w=2 * u, why="matched to RL1"),
        cmim("CIF", "IFP", "IFN", 0.27e-12, why="differential pole near 600 MHz with RL, LO rejection"),
    ]
    return ports, devices


def bbamp():
    ports = [("VDD", "inout"), ("VSS", "inout"), ("INP", "in"), ("INN", "in"), ("VBN", "in"), ("OUTP", "out"),
             ("OUTN", "out")]
    devices = [
        # input coupling
        cmim("CAP", "INP", "GP", 2e-12, why="AC coupling, 8 MHz corner with RGP, keeps the held-LO imbalance off the pair"),
        cmim("CAN", "INN", "GN", 2e-12, why="matched to CAP"),
        rppd("RGP", "VBG", "GP", 10000, w=1 * u, why="gate bias from the replica, far above the mixer's 500 ohm"),
        rppd("RGN", "VBG", "GN", 10000, w=1 * u, why="matched to RGP"),

        # pair
        nmos("M7", "OUTN", "GP", "SP", w=24 * u, ng=4, l=0.26 * u, why="input pair, 0.6 mA each"),
        nmos("M8", "OUTP", "GN", "SN", w=24 * u, ng=4, l=0.26 * u, why="matched to M7"),
        rppd("RDEG", "SP", "SN", 160, w=2 * u, why="degeneration, about 4 dB of gain with RB1 and RB2"),
        nmos("M9", "SP", "VBN", "VSS", w=24 * u, ng=12, l=0.5 * u, why="tail, 12 x the IREF diode, more current for the output intercept"),
        nmos("M10", "SN", "VBN", "VSS", w=24 * u, ng=12, l=0.5 * u, why="matched to M9"),
        rsil("RB1", "VDD", "OUTN", 450, w=2 * u, why="load, 0.27 V drop; rsil rises 3100 ppm/K, so the gain climbs at 105 C and falls at -40 C, against the chain's own trend"),
        rsil("RB2", "VDD", "OUTP", 450, w=2 * u, why="matched to RB1"),

        # gate bias replica
        rppd("RBR", "VDD", "VBG", 5400, w=1 * u, why="12 x RB1 at 27 C; rppd, so VBG and the tail's headroom stay put when RB1 warms"),
        nmos("M7R", "VBG", "VBG", "SR", w=2 * u, ng=1, l=0.26 * u, why="one twelfth of M7, so the pair keeps VDS = VGS at every corner"),
        nmos("M9R", "SR", "VBN", "VSS", w=2 * u, ng=1, l=0.5 * u, why="one twelfth of the tail, 50 uA"),
    ]
    return ports, devices


def bias():
    ports = [("VDD", "inout"), ("VSS", "inout"), ("IREF", "in"), ("EN", "in"), ("ENB", "out"), ("VBL", "out"),
             ("VBM", "out"), ("VBN", "out"), ("VBP", "out"), ("VBPC", "out"), ("VBLO", "out")]
    devices = [
        # enable
        nmos("MIN", "ENB", "EN", "VSS", w=1 * u, ng=1, why="enable inverter"),
        pmos("MIP", "ENB", "EN", "VDD", w=2 * u, ng=1, why="enable inverter"),

        # reference
        nmos("MREF", "IREF", "IREF", "VSS", w=2 * u, ng=1, l=0.5 * u, why="IREF diode, 50 uA, also the bbamp tail reference"),
        nmos("MSH", "IREF", "ENB", "VSS", w=2 * u, ng=1, why="sinks IREF when EN is low"),
        rppd("RBN", "IREF", "VBN", 10000, w=1 * u, why="filter with CBN, the mirror gates take VBN so the bias tree sees no supply ripple"),
        cmim("CBN", "VBN", "VSS", 4e-12, why="VBN decoupling, 4 MHz corner"),

        # PMOS diodes
        nmos("MNP", "VBPD", "VBN", "VSS", w=2 * u, ng=1, l=0.5 * u, why="50 uA into the VBP diode"),
        pmos("MDP", "VBPD", "VBPD", "VDD", w=8 * u, ng=4, l=0.5 * u,
             why="VBP diode, bleed and replica reference, wide so that MNP keeps 0.4 V at ss_hot and VBP follows VDD"),
        pmos("MUP", "VBP", "EN", "VDD", w=1 * u, ng=1, why="pulls VBP to VDD when EN is low"),
        rppd("RBP", "VBPD", "VBP", 10000, w=1 * u, why="filter, so VBP follows VDD at 20 MHz"),
        cmim("CBPF", "VBP", "VDD", 4e-12, why="with RBP, 3 MHz corner, settles within the start-up time"),
        cmim("CBPCF", "VBPC", "VDD", 10e-12, why="holds the cascode gate to VDD at 20 MHz, so the bleed sees no ripple"),
        nmos("MNL", "VBL", "VBN", "VSS", w=2 * u, ng=1, l=0.5 * u, why="50 uA into the VBL diode"),
        pmos("MDL", "VBL", "VBL", "VDD", w=2 * u, ng=1, l=0.26 * u, why="VBL diode, one assist unit"),
        pmos("MUL", "VBL", "EN", "VDD", w=1 * u, ng=1, why="pulls VBL to VDD when EN is low"),
        cmim("CBL", "VBL", "VDD", 2e-12, why="VBL decoupling to VDD"),

        # cascode gate
        rppd("RC", "VDD", "VC", 7000, w=1 * u, why="0.35 V for M6 at 50 uA"),
        pmos("MDC", "VBPC", "VBPC", "VC", w=1 * u, ng=1, why="VBPC diode, one cascode unit"),
        nmos("MNC", "VBPC", "VBN", "VSS", w=2 * u, ng=1, l=0.5 * u, why="50 uA into the VBPC diode"),
        pmos("MUC", "VBPC", "EN", "VDD", w=1 * u, ng=1, why="pulls VBPC to VDD when EN is low"),

        # VBM replica
        pmos("MPM", "VBMD", "VBP", "VDD", w=16 * u, ng=8, l=0.5 * u, why="100 uA into the M3 replica, 2 x the VBP diode"),
        nmos("M3D", "VBMD", "VBMD", "SM", w=3 * u, ng=1, why="M3 replica, one of its 20 fingers"),
        rppd("RSD", "SM", "VSS", 800, w=1 * u, why="RS replica, 20 x RS, rppd like RS"),
        nmos("MDM", "VBM", "ENB", "VSS", w=1 * u, ng=1, why="pulls VBM to VSS when EN is low"),
        rppd("RBF", "VBMD", "VBM", 5000, w=1 * u, why="filter, the replica follows VBP's ripple; 50 ns keeps the start-up short"),
        cmim("CBM", "VBM", "VSS", 10e-12, why="VBM decoupling, 3 MHz corner with RBF, stiff against RB"),

        # VBLO replica
        pmos("MPX", "VBLO", "VBP", "VDD", w=64 * u, ng=32, l=0.5 * u, why="8 x the VBP diode, 400 uA slews the LO coupling capacitors at start-up"),
        nmos("M4R", "VBLO", "VBLO", "XR", w=16 * u, ng=8, why="switch replica, 8 of the 10 fingers of M4"),
        nmos("M3X", "XR", "XR", "SX", w=96 * u, ng=32, why="node X replica at 1/8 of the density of M3, so that M3 keeps its margin"),
        rppd("RSX", "SX", "VSS", 100, w=8 * u, why="RS replica, 40 mV at 400 uA"),
        nmos("MDX", "VBLO", "ENB", "VSS", w=1 * u, ng=1, why="pulls VBLO to VSS when EN is low"),
        cmim("CBLO", "VBLO", "VSS", 2e-12, why="VBLO decoupling, holds the LO common mode"),
    ]
    return ports, devices


CELLS = {"lna": lna, "mixer": mixer, "bbamp": bbamp, "bias": bias}

if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    for name in sys.argv[1:] or CELLS:
        ports, devices = CELLS[name]()
        write(folder / f"{name}.sch", ports, devices)

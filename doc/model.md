# The model

How the Python model (gusmir/) computes a code, fits its parameters and runs the channel.

## gusmir/model.py

In range r, low (C1 alone) or high (C1 + C2, the range switch closed):

        I_eff   = G(I) (I + V_det(I) / R_sh) - I_leak,r
        t_cross = (C_INT,r (V_TH + V_os) + Q_inj,r(I)) / I_eff + t_d(slope),   slope = I_eff / C_INT,r
        code    = floor(t_cross f_CLK) + N_s

        ideal code = K_r / I,   K_low  = 2 pF x 0.8 V x 20 MHz = 3.2e-5 A   (2 nA to 200 nA)
                                K_high = 20 pF x 0.8 V x 20 MHz = 3.2e-4 A  (20 nA to 2 uA)
        range ratio = C_INT,high / C_INT,low   (about 9.75: VINT's own 60 fF does not scale with C2)

G, V_det: DC sweep of gusmir_cmi + gusmir_bias, IOUT held at 0.4 V, 2 nA to 2 uA, interpolated in log I.
C_INT,r: gusmir_integ's ramp in range r, plus the comparator's input charge and the CMI's output
capacitance, which both ranges share.
Q_inj,r(I) = q_inj0 + q_inj_tau I: the release step and VINT's start at I R_on (in the high range also
C2's lag behind VINT through the range switch), from two ramps: 20 and 200 nA low, 200 nA and 2 uA high.
I_leak,r: gusmir_integ in range r, reset off, VINT at 0.8 V. V_os: comparator's DC trip point less V_TH.
t_d: comparator delay on ramps at the slopes of 2 to 200 nA on 2 pF, interpolated in log slope; the
high range's slopes, 20 nA to 2 uA on C_INT,high, are the same.
G, V_det, V_os, t_d and N_s are those of both ranges.
Parameters: gusmir/params/CORNER.json, written by the command bench model (gusmir/fit.py): the low
range's C_INT, Q_inj and I_leak at the top level, the high range's under "high".

        python -m gusmir.model sweep --corner ff [--range high] [--from 20n --to 2u] [--points N]
        python -m gusmir.model ratio
        python -m gusmir.model linearity [--points N]

## gusmir/fit.py

signoff runs it once a corner (python3 -m gusmir.fit) with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_VDD set. Each run gets a deck from benches/model/,
written into its own folder under $SIGNOFF_DIR with the header and the netlist included, and runs
in ngspice -b, one thread; GUSMIR_JOBS runs that many at once (default 1). The parameters come
from these runs only, the integrator's in each range. Prints err_pct (against the corner's own fit
over 2 to 200 nA), agree_pct and agree_200n_pct (the model against the transistor channel at 50 nA
and 200 nA, in % of the channel's code), err_high_pct (the high range against its own fit over
20 nA to 2 uA), range_ratio (C_INT high / low), agree_high_pct (the model against the channel at
1 uA in the high range, mode 2) and the fitted parameters as figures; writes $SIGNOFF_DIR/params.json. Exits 1 when a run fails, a value is missing or a log
holds an error.

Also: python3 -m gusmir.fit channel ...   one transistor-channel run, outside signoff
          python3 -m gusmir.fit stamp ...     copies a params.json, naming the command that made it

## gusmir/channel.py

        python3 -m gusmir.channel check --corner tt --vdd 1.8 --temp 27 --iin 50n [--mode auto] [--netlist signoff]
        python3 -m gusmir.channel run   --corner tt --vdd 1.8 --temp 27 --iin 50n [--mode auto] [--netlist signoff]

check refuses bad inputs with one line and exit 2, before make builds anything. run checks them
again, warns of inputs outside the specification's ranges, runs benches/run_channel.sp through
scripts/run_deck.sh in a folder of its own, build/run/channel/CORNER_VDD_TEMP_IIN_MODE_NETLIST, and
prints the netlist of each leaf and the figures, the code's range among them. A failed run, or a figure missing from it, exits 1
with its cause on one line.

Modes, as the controller's mode pins: auto (the default: the controller picks the range), low
(2 pF, 2 to 200 nA) and high (C1 + C2, 20 nA to 2 uA).
Netlists: signoff (the default) simulates what sign-off signs off, the leaves extracted by make pex;
schematic simulates every leaf's xschem netlist.

## gusmir/measure.py

Every reader raises on a missing file, a garbled line or a missing value: nothing is skipped.

## The behavioural model (rtl/gusmir_channel_model.sv)


The parameters are the corner's, measured on the extracted leaves by the model bench
(gusmir/fit.py) and written by `python3 -m gusmir.behavioural svh --corner C` into
gusmir_channel_params.svh, which this file includes (iverilog -I DIR). Not synthesisable: a
model for logic simulation (Icarus, -g2012), which the controller rtl/gusmir_ctrl.sv drives.
Inputs iph, RST, RSTB, HI, HIB and PRE (the controller's pre in the channel); output CMP.

Input (the CMI; I = iph, the photocurrent in A; tables interpolated in log I):
      I_eff = G(I) (I + V_det(I) / R_SH) - I_leak,r          the steady current into VINT
      I_VINT = I_eff - G(I) dq/dt                             while the input changes its held charge q
      q: the charge that the detector's 5 pF, IN and X1 hold in the light, q_lit(I) when settled, 0
      after long dark. Light returning after dark: the loop is asleep, all the light is held
      (dq = I dt) until q reaches q_peak(I); then it wakes: q = q_lit + f + s, with y the light's
      charge since then, f = (q_peak - q_under) exp(-y / q_dump), the detector's charge dumped, and
      s = (q_under - q_lit), held until y = q_fall (the least q), then times exp(-(y - q_fall) /
      q_slow), the slow refill of X1. A step of the light keeps q and moves q_lit(I): up, the
      difference joins s; down by D = q - q_lit, the loop gives up too much and takes it back, as
      the 200 to 2 nA record shows: f = D (1 + r), s = -D r, r = q_over / q_rel, with that record's
      q_dump, q_fall and q_slow. The loop can hold at most all of the light (dq <= I dt).
      In the dark q falls with the detector's own time constant, 5 pF x 1 GOhm.
Preset (PRE high: IN switched to VDDA, X1 to VSSA): the input's state is that of long dark, IN at
      DETCOM's level, q = 0, no charge owed (f = s = 0) and the loop asleep, for as long as PRE is
      high, whatever the light; the CMI gives no current (I_VINT = -I_leak,r). When PRE falls the
      light returns as after dark: held until q_peak, then the wake-up above. At the operating point
      the model starts in the preset if PRE is high, else settled in the light (q = q_lit) or
      asleep in the dark.
Integrator (C_LOW: C1 with VINT's fixed parasitics; C_HIGH: C1 + C2 and the same):
      integrating (RST low): dV(VINT) = (I_VINT dt) / C_r, C_r of the range that HI selects
      reset (RST high): VINT falls through M_RST (R_RST), and through M_HI and M_HOLD (R_HOLD)
      while HI and HIB are both high; C2's plate VC2, off VINT (HI low), falls through M_HOLD
      while HIB is high; HI rising shares C2's charge with VINT.
      release (RST falling): VINT = what the reset left + -Q_inj,r(I) / C_r, Q_inj,r(I) = q_inj0
      + q_inj_tau I measured with the controller's reset (VINT's start at I R_on, the release
      step, C2's lag), so a settled reset gives the code model's t_cross exactly.
Comparator: CMP rises t_d(slope) after VINT crosses VTH + V_os, slope = I_VINT / C_r; it falls
      t_d of the fastest slope in the table after the reset pulls VINT back below the threshold.
      No trip (dark, or a current too small): CMP stays low, the controller ends at 32767 (ovf).
RSTB is RST's complement; M_DUM's charge is in Q_inj, and RSTB is checked, not used.
Not modelled: noise, mismatch, supply and temperature other than the corner's, DETCOM not
following VDDA, the detector's own junction and the pad's diodes, the comparator's hysteresis.

## Its bench (tb/channel_model_tb.sv)

controller (rtl/gusmir_ctrl.sv), as the step bench's fixture drives the transistor channel:
20 MHz clock with its first rising edge at 25 ns, rst_n released at 200.5 ns, the light iin0
from the operating point, then iin1 from tstep (the middle of the bench's 10 ns edge). The model's
PRE is held low and the controller's pre is left unconnected: the rows compare against the step
bench, which starts from the operating point with the preset held off, as long after power-up. So
the model starts settled in the light iin0 (asleep in the dark). No run compares the model's preset
with the transistor channel after power-up (signoff/pending, behavioural_powerup).
Plusargs: +mode=N (0 auto, 1 low, 2 high) +iin0=A +iin1=A +tstep_ns=T +tstop_ns=T.
Prints each flagged code ("# valid ..."), then code_first, t_first_us (from the step to the end
of the valid pulse, as the step bench measures it) and range_first of the first flagged code at
or after the step; no line when there is none.

## gusmir/behavioural.py

        python3 -m gusmir.behavioural svh --corner tt --out FILE.svh
            writes the include that rtl/gusmir_channel_model.sv reads (`include "gusmir_channel_params.svh"),
            from gusmir/params/CORNER.json, which the model bench measures (make model-params)
        python3 -m gusmir.behavioural compare --corner tt --runs DIR
            reads the bench's runs (tb/channel_model.sh) and prints each figure as "name = number": the
            first flagged codes from the operating point against the Python model's (gusmir.model.code),
            and the first flagged code after each light step against the transistor step bench's
            (tb/channel_model_steps.json)
        python3 -m gusmir.behavioural records --ci DIR --out tb/channel_model_steps.json
            writes that data file from a .ci/run's step bench logs

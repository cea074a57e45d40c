#!/usr/bin/env python3
"""dac_split.py -- splits each sample of a dac bench run into the bandgap's, dacref's and the
ladder's parts (second review, case S2; docs/notes/dac-mismatch-attempts.md).

    python3 benches/dac_split.py build/signoff/NAME

reads, for the nominal run and every sample of `signoff sim signoff/lane.toml dac --corner tt
--samples N --out build/signoff/NAME`, the bench's figures.txt and the references' operating point
at vref code 34 (op_vr34.txt: ladder code 32), and prints one line a sample:

  step, range, fs%, dnl%   the bench's step_vr34_mv, range_mv (worst of the vref codes),
                           fs_err_vr34_pct and dnl_vr34_pct
  full scale, % of 64 x 5.86 mV, at vref code 34:
    vbg%     vbg against 1.2 V
    B1%      B1's offset (vbg_b - vbg) against 1.2 V
    AHAL%    AH's and AL's input offsets carried to vhi - vlo: -(1 + R2h/R1) x_AH + (1 + R2l/R1) x_AL
    ratio%   the rest of vhi - vlo: the resistor ratios and the amplifiers' finite gain
    lad%     the bench's full scale less vhi - vlo: the ladder's own share
  centring, mV, at vref code 34 (the bench's centring_vr34_mv = B2 + AHAL + lad):
    B2       B2's offset (vref_b - vref)
    AHAL     AH's and AL's offsets carried to the ladder's middle, (31.5/64) vhi + (32.5/64) vlo
    lad      the bench's centring less that of vhi and vlo: the ladder's own share
  x_*, mV    each amplifier's input offset at the operating point (non-inverting less inverting
             input; B1 and B2: output less input), and the bandgap amplifier's (xbgr.a - xbgr.b)

A missing file or figure stops it with an error naming them.
"""
import glob
import os
import re
import sys

KH, KL = 0.158708, 0.153825  # R2h / R1, R2l / R1 (cells/dacref.spice)
FS0 = 64 * 5.86e-3          # the nominal full scale at vbg = 1.2 V


def read(path, names):
    vals = {}
    with open(path) as f:
        for line in f:
            m = re.match(r'^(\S+) = (\S+)\s*$', line)
            if m:
                try:
                    vals[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
    missing = [n for n in names if n not in vals]
    if missing:
        sys.exit('error: %s has no %s' % (path, ', '.join(missing)))
    return vals


FIG = ['step_vr34_mv', 'range_vr34_mv', 'range_vr00_mv', 'range_vr63_mv', 'fs_err_vr34_pct',
       'dnl_vr34_pct', 'centring_vr34_mv']
OP = ['vbg', 'vref', 'vhi', 'vlo', 'xdacref.vbg_b', 'xdacref.vref_b', 'xdacref.ph', 'xdacref.nh',
      'xdacref.pl', 'xdacref.nl', 'xbgr.a', 'xbgr.b']


def main():
    if len(sys.argv) != 2:
        sys.exit('usage: dac_split.py build/signoff/NAME')
    folders = glob.glob(os.path.join(sys.argv[1], 'spec', 'dac', 'tt*'))
    if not folders:
        sys.exit('error: no dac run at tt under %s' % sys.argv[1])
    folders.sort(key=lambda d: (len(d), d))
    head = ('%-5s %6s %7s %6s %5s | %6s %5s %6s %6s %5s | %6s %6s %6s %6s | %6s %6s %6s %6s %6s'
            % ('case', 'step', 'range', 'fs%', 'dnl%', 'vbg%', 'B1%', 'AHAL%', 'ratio%', 'lad%',
               'cen', 'B2', 'AHAL', 'lad', 'x_B1', 'x_B2', 'x_AH', 'x_AL', 'x_bgr'))
    print(head)
    for d in folders:
        fig = read(os.path.join(d, 'figures.txt'), FIG)
        op = read(os.path.join(d, 'op_vr34.txt'), OP)
        x_h = op['xdacref.ph'] - op['xdacref.nh']
        x_l = op['xdacref.pl'] - op['xdacref.nl']
        x_b1 = op['xdacref.vbg_b'] - op['vbg']
        x_b2 = op['xdacref.vref_b'] - op['vref']
        fs_op = 100 * ((op['vhi'] - op['vlo']) / FS0 - 1)
        p_vbg = 100 * (op['vbg'] / 1.2 - 1)
        p_b1 = 100 * x_b1 / 1.2
        p_amp = 100 * (-(1 + KH) * x_h + (1 + KL) * x_l) / FS0
        cen_op = 1e3 * (op['vlo'] + 31.5 / 64 * (op['vhi'] - op['vlo']) - op['vref'])
        c_amp = 1e3 * ((31.5 / 64) * -(1 + KH) * x_h + (32.5 / 64) * -(1 + KL) * x_l)
        rng = min(fig['range_vr34_mv'], fig['range_vr00_mv'], fig['range_vr63_mv'])
        case = os.path.basename(d).replace('tt_sample_', 's')
        print('%-5s %6.3f %7.2f %6.2f %5.2f | %6.2f %5.2f %6.2f %6.2f %5.2f | %6.2f %6.2f %6.2f %6.2f'
              ' | %6.2f %6.2f %6.2f %6.2f %6.2f'
              % (case, fig['step_vr34_mv'], rng, fig['fs_err_vr34_pct'], fig['dnl_vr34_pct'],
                 p_vbg, p_b1, p_amp, fs_op - p_vbg - p_b1 - p_amp, fig['fs_err_vr34_pct'] - fs_op,
                 fig['centring_vr34_mv'], 1e3 * x_b2, c_amp, fig['centring_vr34_mv'] - cen_op,
                 1e3 * x_b1, 1e3 * x_b2, 1e3 * x_h, 1e3 * x_l,
                 1e3 * (op['xbgr.a'] - op['xbgr.b'])))


if __name__ == '__main__':
    main()

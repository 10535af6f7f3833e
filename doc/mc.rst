..  Written by python -m vantil mc (make mc); do not edit.

CSA Monte Carlo
===============

This page holds the runs of ``signoff sim signoff/csa_mc.toml op sweep noise --corner tt --at temp=27 --samples 200 -j 6 --out build/mc``, then ``signoff sim signoff/csa_mc.toml op --corner tt --at temp=27 --samples 200 -j 8 --out build/mc_op`` on 2026-12-22: 200 mismatch samples of the
``op``, ``sweep`` and ``noise`` benches on the CSA's schematic at tt, 27 C, with
signoff's fixed seeds. ``make mc`` makes it again; CI does not run it.

Figures
-------

The worst sample is the one nearest a limit of the figure's binding row, or for the
baseline and the filtered VREF, which have no such row, the one farthest from the
mean.

========================== =============== ======= ====== ======= ======== ====== ======
Figure                     Unit            Mean    Sigma  Least   Greatest Worst  Sample
========================== =============== ======= ====== ======= ======== ====== ======
``op.baseline_mv``         mV              626.4   36.6   539.6   747.5    747.5  12
``op.vref_mv``             mV              435.5   30.1   363.5   535.6    535.6  12
``sweep.gain_mv_fc``       mV/fC           9.99    0.0629 9.939   10.34    10.34  138
``sweep.nonlinearity_pct`` % of full scale 0.06277 0.0527 0.01613 0.5692   0.5692 51
``noise.enc_e``            e- rms          137     7.98   128.5   212.8    212.8  51
========================== =============== ======= ====== ======= ======== ====== ======

Rows in every sample
--------------------

Each row below must hold in every sample. The verdict and the worst value are
signoff's, as ``signoff sim`` printed them.

======================= ========================== ================================ ======= ======================================================================================================
Row                     Figure                     Limit                            Verdict signoff's figure
======================= ========================== ================================ ======= ======================================================================================================
``output_margin_mc_mv`` ``op.output_margin_mv``    at least 50 mV                   met     263.894 mV (at least 50) at tt temp=27.0 sample 12; 200 values from 263.89 to 607.01
``gain_mc``             ``sweep.gain_mv_fc``       at least 8.5, at most 11.5 mV/fC met     10.336 mV/fC (at least 8.5, at most 11.5) at tt temp=27.0 sample 138; 200 values from 9.9391 to 10.336
``nonlinearity_mc``     ``sweep.nonlinearity_pct`` at most 1 % of full scale        met     0.569168 % of full scale (at most 1) at tt temp=27.0 sample 51; 200 values from 0.016125 to 0.56917
``enc_mc``              ``noise.enc_e``            at most 250 e- rms               met     212.842 e- rms (at most 250) at tt temp=27.0 sample 51; 200 values from 128.51 to 212.84
``supply_current_mc``   ``op.idd_ua``              at most 250 uA                   met     152.095 uA (at most 250) at tt temp=27.0 sample 44; 200 values from 102.01 to 152.09
``tail_headroom_mc_mv`` ``op.tail_headroom_mv``    at least 250 mV                  met     439.001 mV (at least 250) at tt temp=27.0 sample 12; 200 values from 439 to 620.65
======================= ========================== ================================ ======= ======================================================================================================

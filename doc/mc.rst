..  Written by python -m vantil mc (make mc); do not edit.

CSA Monte Carlo
===============

This page holds the run of ``signoff sim signoff/csa_mc.toml op sweep noise --corner tt --at temp=27 --samples 200 -j 8 --out build/mc`` on 2026-12-22: 200 mismatch samples of the
``op``, ``sweep`` and ``noise`` benches on the CSA's schematic at tt, 27 C.
``make mc`` makes it again; CI does not run it.

Each sample is one draw of the kit's mismatch, and its seed sets the draw. signoff
writes the seed into the sample's deck (``.option seed=N``, in the header for the
noise bench), and the three benches of one sample share it. You can run any sample
of the tables below again from its seed, as the worst samples were.

Figures
-------

The worst sample is the one nearest a limit of the figure's binding row, or for the
baseline and the filtered VREF, which have no such row, the one farthest from the
mean.

========================== =============== ====== ====== ====== ======== ====== ====== ====
Figure                     Unit            Mean   Sigma  Least  Greatest Worst  Sample Seed
========================== =============== ====== ====== ====== ======== ====== ====== ====
``op.baseline_mv``         mV              635.8  29.9   555.5  737.4    737.4  188    188
``op.vref_mv``             mV              438.4  21.5   385.7  512.5    512.5  188    188
``op.output_margin_mv``    mV              409.3  45.7   269    559.2    269    188    188
``op.floor_margin_mv``     mV              92.51  26.5   27.01  169.4    27.01  158    158
``sweep.gain_mv_fc``       mV/fC           9.887  0.0104 9.855  9.913    9.855  141    141
``sweep.nonlinearity_pct`` % of full scale 0.3127 0.0434 0.1566 0.7467   0.7467 180    180
``noise.enc_e``            e- rms          141.4  3.65   132.5  157.6    157.6  123    123
========================== =============== ====== ====== ====== ======== ====== ====== ====

Worst samples run alone
-----------------------

``python -m vantil mc_alone`` ran the worst sample of each figure again, alone and
in a folder of its own. Its deck is the bench's nominal deck from the same run with
the kit's mismatch switched on (``MC_MM_SWITCH=1``) and the sample's seed, and it
must equal the sample's own deck apart from comments. ``signoff sim`` cannot run one
sample, because it takes ``--samples`` of 0 or at least 2, and ``--seed S`` numbers
the samples from S x 10000 + 1. The lone run's figure must agree with the full
run's within 0.1%, or ``vantil mc`` exits non-zero.

========================== ====== ==== ======== ======== ========== ==========
Figure                     Sample Seed Full run Alone    Difference Reproduced
========================== ====== ==== ======== ======== ========== ==========
``op.baseline_mv``         188    188  737.435  737.435  0.00%      yes
``op.vref_mv``             188    188  512.468  512.468  0.00%      yes
``op.output_margin_mv``    188    188  268.993  268.993  0.00%      yes
``op.floor_margin_mv``     158    158  27.0094  27.0094  0.00%      yes
``sweep.gain_mv_fc``       141    141  9.85524  9.85524  0.00%      yes
``sweep.nonlinearity_pct`` 180    180  0.746653 0.746653 0.00%      yes
``noise.enc_e``            123    123  157.559  157.559  0.00%      yes
========================== ====== ==== ======== ======== ========== ==========

To run another sample alone, give its bench and number after the run's folders, as
here for sample 188 of ``op``::

    python -m vantil mc_alone build/mc 200 build/mc_alone 1 op:188

Rows in every sample
--------------------

Each row below must hold in every sample. The verdict and the worst value are
signoff's, as ``signoff sim`` printed them.

======================= ========================== ================================ ======= =======================================================================================================
Row                     Figure                     Limit                            Verdict signoff's figure
======================= ========================== ================================ ======= =======================================================================================================
``output_margin_mc_mv`` ``op.output_margin_mv``    at least 50 mV                   met     268.993 mV (at least 50) at tt temp=27.0 sample 188; 200 values from 268.99 to 559.15
``floor_margin_mc_mv``  ``op.floor_margin_mv``     at least 50 mV                   missed  27.0094 mV (at least 50) at tt temp=27.0 sample 158; 200 values from 27.009 to 169.44, 8 outside
``gain_mc``             ``sweep.gain_mv_fc``       at least 8.5, at most 11.5 mV/fC met     9.85524 mV/fC (at least 8.5, at most 11.5) at tt temp=27.0 sample 141; 200 values from 9.8552 to 9.9131
``nonlinearity_mc``     ``sweep.nonlinearity_pct`` at most 1 % of full scale        met     0.746653 % of full scale (at most 1) at tt temp=27.0 sample 180; 200 values from 0.15664 to 0.74665
``enc_mc``              ``noise.enc_e``            at most 250 e- rms               met     157.559 e- rms (at most 250) at tt temp=27.0 sample 123; 200 values from 132.45 to 157.56
``supply_current_mc``   ``op.idd_ua``              at most 250 uA                   met     156.182 uA (at most 250) at tt temp=27.0 sample 48; 200 values from 102.77 to 156.18
``tail_headroom_mc_mv`` ``op.tail_headroom_mv``    at least 250 mV                  met     460.979 mV (at least 250) at tt temp=27.0 sample 188; 200 values from 460.98 to 607.49
======================= ========================== ================================ ======= =======================================================================================================

Every sample
------------

Each sample's seed and figures, to five digits.

====== ==== ============= ================== ================== ================= ============ ============================== ============
Sample Seed Baseline (mV) Filtered vref (mV) Output margin (mV) Floor margin (mV) Gain (mV/fC) Nonlinearity (% of full scale) Enc (e- rms)
====== ==== ============= ================== ================== ================= ============ ============================== ============
1      1    676.12        463.12             333.97             123.16            9.8953       0.29356                        142.99
2      2    624.42        435.37             457.31             68.392            9.8818       0.30666                        135.52
3      3    653.96        459.3              423.81             114.69            9.8892       0.28728                        147.47
4      4    565.06        387.84             537.92             33.488            9.8941       0.28875                        143.07
5      5    604.55        411.94             462.81             67.71             9.8901       0.29904                        143.9
6      6    650.57        441.44             398.91             95.266            9.8926       0.30825                        142.76
7      7    597.38        413.65             446.68             76.641            9.8872       0.29741                        142.18
8      8    665.82        463.39             355.25             107.96            9.889        0.2926                         142.48
9      9    648.26        436.3              384.67             112.82            9.8855       0.28279                        142.08
10     10   639.75        437.74             411.57             90.366            9.8849       0.30276                        139.87
11     11   585.75        405.24             479.39             54.943            9.8917       0.32776                        139.15
12     12   699.1         480.2              340.73             111.51            9.9038       0.29257                        132.45
13     13   569.38        393.07             495.83             40.535            9.871        0.3088                         139.87
14     14   654.61        456.25             369                132.39            9.8785       0.31595                        139.52
15     15   652.66        444.14             385.53             79.65             9.8922       0.28475                        141.76
16     16   622.67        436.22             402.91             69.194            9.8892       0.30624                        140.56
17     17   608.12        416.12             480.72             39.025            9.8836       0.28352                        148.61
18     18   626.59        430.92             404.31             76.551            9.8717       0.35075                        144.06
19     19   686.39        473.65             340.4              138.63            9.9023       0.29264                        150.49
20     20   640.75        449.34             393.09             75.551            9.8936       0.30509                        145.34
21     21   614.92        420.69             445.11             80.283            9.8869       0.2963                         144.83
22     22   652.19        454.62             409.81             97.966            9.8905       0.31592                        139.55
23     23   623.56        432.95             423.12             60.459            9.8954       0.29431                        145.34
24     24   621.28        426.69             480.83             79.381            9.8845       0.29584                        144.07
25     25   602.18        411.06             516.41             63.032            9.8609       0.33298                        141.98
26     26   609.05        417.35             440.05             66.808            9.8925       0.30147                        133.17
27     27   645.85        444.26             444.5              74.36             9.8779       0.34116                        141.26
28     28   610.55        430.12             468.46             73.811            9.8722       0.31097                        141.17
29     29   582.78        404.76             486.33             47.031            9.8635       0.3432                         143.21
30     30   620.67        422.64             422.16             76.11             9.8918       0.27127                        139.16
31     31   672.61        469.39             371.99             123.48            9.8936       0.30027                        139.77
32     32   642.52        440.57             386.85             106.2             9.8812       0.34879                        142.51
33     33   670.91        454.67             370.23             145.01            9.8903       0.29583                        142.63
34     34   606.65        421.12             440.09             88.219            9.879        0.33164                        141.95
35     35   659.3         454.21             366.42             126.74            9.8772       0.30821                        142.74
36     36   646.34        451                373.19             90.906            9.8807       0.30649                        147.47
37     37   689.24        485.74             326.62             136.5             9.8959       0.28764                        139.3
38     38   595.99        406.02             432.48             71.052            9.8708       0.31612                        139.44
39     39   650.65        447.66             372.95             101.99            9.9075       0.27389                        134.82
40     40   635.41        439.36             404.82             106.75            9.8878       0.28977                        145.86
41     41   633.6         436.48             392.31             110.05            9.9017       0.28169                        141.66
42     42   644.66        436.36             394.26             116.8             9.9111       0.25284                        141.37
43     43   632.35        433.16             419.45             83.228            9.8893       0.28606                        144.85
44     44   686.99        475.54             328.62             142.13            9.9016       0.30369                        137.83
45     45   661.12        462.65             381.45             132.96            9.879        0.30769                        137.89
46     46   644.83        447.54             391.54             84.075            9.8904       0.29208                        139
47     47   637.89        439.51             419.18             90.188            9.8906       0.31363                        140.3
48     48   699.63        482.01             314.82             146.94            9.8861       0.33383                        141.5
49     49   632.69        429.29             402.05             73.191            9.8909       0.29216                        140.23
50     50   648.35        438.87             389.29             81.443            9.8773       0.35848                        141.97
51     51   670.38        462.21             343.38             127.14            9.8865       0.2751                         142.62
52     52   640.59        441.56             414.81             85.101            9.8827       0.3253                         140.52
53     53   631.9         436.59             416.64             102.02            9.8747       0.32447                        145.64
54     54   633.27        437.99             438.01             103.52            9.8796       0.31251                        136.98
55     55   638.77        438.24             388.94             97.179            9.8956       0.28259                        140.38
56     56   677.69        462.79             328.25             118.82            9.8868       0.31776                        140.13
57     57   655.79        454.8              406.95             111.53            9.8938       0.28457                        141.52
58     58   644.17        443.56             398.08             127.83            9.8791       0.33655                        137
59     59   600.3         420.64             456.28             71.906            9.8807       0.3341                         139.41
60     60   632.12        442.26             409.97             85.138            9.8789       0.30181                        144.02
61     61   635.95        436.49             437.5              84.538            9.901        0.29852                        137.45
62     62   629.62        426.23             399.52             74.676            9.8974       0.28869                        138.85
63     63   638.53        439.02             386.67             94.114            9.8963       0.28468                        139.22
64     64   575.89        399.07             496.03             50.924            9.8858       0.31145                        134.8
65     65   620.42        432.67             427.41             58.97             9.8754       0.32649                        139.81
66     66   682.12        469                353.01             129.7             9.8897       0.3188                         147.37
67     67   661.79        460.28             377.73             112.06            9.8895       0.30409                        141.27
68     68   651.58        445.49             406.89             78.879            9.8909       0.29747                        137.7
69     69   616.87        428.12             411.35             73.022            9.878        0.30327                        144.31
70     70   638.47        440.03             392.62             95.412            9.8832       0.29016                        140.45
71     71   628.45        423.84             419.95             64.635            9.8939       0.29                           141.41
72     72   633.58        439.73             401.56             84.571            9.8759       0.33303                        143.79
73     73   638.21        440.67             408.4              104.23            9.8988       0.59032                        142.83
74     74   709.67        493.12             302.24             161.92            9.9088       0.29814                        142.21
75     75   616.14        418.99             440.46             92.859            9.9023       0.30031                        140.13
76     76   584.35        401.02             495.57             64.246            9.878        0.30817                        145.47
77     77   661.83        454.2              356.41             107.57            9.8841       0.36487                        141.63
78     78   708.88        491.99             329.61             125.75            9.8905       0.30878                        138.58
79     79   616.9         418.42             451.27             73.593            9.8999       0.2881                         139.75
80     80   666           460.71             361.39             125.95            9.9043       0.30611                        141.33
81     81   677.13        461.7              370.34             130.4             9.8772       0.32584                        137.49
82     82   623.43        426.69             440.28             69.219            9.8852       0.33219                        144.34
83     83   656.29        455.2              374.96             129.27            9.8813       0.30379                        142.75
84     84   662.29        461.79             361.19             117.63            9.8835       0.32627                        140.22
85     85   611.42        416.56             494.01             60.948            9.8897       0.31091                        147.06
86     86   618.48        424.64             443.1              85.447            9.8817       0.30746                        145.56
87     87   643.44        451.58             401.79             81.067            9.8937       0.2996                         145.17
88     88   633.4         434.01             410                93.952            9.8783       0.30617                        144.06
89     89   653.45        449.33             372.89             95.857            9.8808       0.32097                        137.59
90     90   646.39        440.96             406.78             99.775            9.891        0.30763                        141.71
91     91   652.42        451.5              379.41             99.762            9.8754       0.32766                        136.58
92     92   664.14        466.29             363.77             138.97            9.8836       0.33372                        135.55
93     93   636.57        439.75             389.11             98.402            9.892        0.29011                        143.45
94     94   601.14        424.31             424.17             72.533            9.8879       0.30343                        138.99
95     95   593.37        409.23             448.38             53.064            9.8828       0.34681                        142.5
96     96   634.83        441.29             404.09             89.887            9.8994       0.30573                        143.39
97     97   685.02        472.17             331.97             126.12            9.8935       0.30256                        139.15
98     98   606.16        418.88             433.21             56.037            9.8917       0.30346                        138.65
99     99   636.95        440.58             397.59             100.97            9.8776       0.33236                        140.86
100    100  633.18        437.6              395.72             76.226            9.8883       0.32189                        139.96
101    101  638.62        443.42             393.68             104.14            9.8702       0.34793                        134.92
102    102  619.7         426.79             437.5              77.326            9.894        0.31489                        141.88
103    103  699.09        483.57             329.86             152.88            9.8904       0.31168                        140.88
104    104  644.75        449.62             384.69             111.03            9.89         0.29716                        144.41
105    105  653.14        455.42             362.56             115.92            9.8949       0.28764                        137.77
106    106  608.11        416.21             429.57             88.231            9.8752       0.33174                        135.31
107    107  637.04        440.98             441.67             91.129            9.8951       0.29057                        140.68
108    108  650.86        445.18             361.12             108.72            9.9131       0.27298                        147.3
109    109  637           439.88             393.55             94.924            9.8947       0.2812                         140.14
110    110  634.92        436.86             487.03             71.826            9.9002       0.29411                        141.97
111    111  698.36        487.41             331.38             114.99            9.8711       0.35841                        140.26
112    112  648.05        445.76             390.53             104.09            9.8923       0.31146                        138.47
113    113  647.4         446.79             386.3              93.43             9.8801       0.32036                        142.15
114    114  627.35        430.36             391.43             91.293            9.8858       0.30422                        136.86
115    115  660.99        444.3              382.95             101.06            9.8867       0.28505                        140.09
116    116  597.89        414.66             469.42             68.863            9.8816       0.3057                         137.63
117    117  604.82        420.58             433.05             52.83             9.8974       0.29718                        140.95
118    118  592.02        409.05             494.06             39.584            9.8714       0.33639                        140.78
119    119  610.99        419.18             413.72             93.058            9.8907       0.30713                        141.51
120    120  623.04        426.36             438.34             71.828            9.8838       0.3337                         140.75
121    121  578.32        396.81             496.34             48.886            9.8601       0.32067                        135.86
122    122  689.04        471.27             329.38             131.11            9.9007       0.30142                        139.79
123    123  641.49        434.73             411.78             82.12             9.8923       0.29805                        157.56
124    124  633.54        436.92             387.78             111.34            9.8777       0.31942                        138.18
125    125  644.42        446.93             413.65             114.18            9.8972       0.28891                        134.15
126    126  609.44        423.77             471.78             61.309            9.881        0.29438                        141.95
127    127  619.96        430.31             427.44             89.334            9.8821       0.30911                        135.99
128    128  613.61        421.15             414.35             79.576            9.8921       0.29583                        145.11
129    129  653.38        452.43             375.1              104.1             9.891        0.29862                        136.97
130    130  648.22        447.83             376.69             83.377            9.8798       0.33222                        143.07
131    131  587.42        393.81             470.65             66.404            9.8776       0.30888                        143.91
132    132  640.53        438.84             397.75             98.066            9.8952       0.29711                        149.63
133    133  637.72        451.25             399.81             123.92            9.8808       0.31816                        138.64
134    134  650.96        451.44             388.73             107.17            9.8809       0.32526                        138.62
135    135  620.89        428.78             436.89             79.673            9.8992       0.30109                        138.39
136    136  622.75        432.11             414.24             77.521            9.9077       0.29137                        139.24
137    137  622.29        420.82             432.69             65.201            9.898        0.29178                        139.62
138    138  638.35        445.24             386.6              95.206            9.8931       0.32778                        136.68
139    139  668.49        462.62             370.36             100.03            9.8909       0.30819                        139.61
140    140  658.23        446.29             381.29             117.43            9.8915       0.29692                        147.12
141    141  646.59        440.73             386.91             96.44             9.8552       0.39022                        142.41
142    142  620.57        425.58             412.97             93.388            9.8838       0.15664                        136.09
143    143  590.52        407.97             478.2              72.389            9.9008       0.30179                        146.4
144    144  641.5         449.04             401.63             106.09            9.8592       0.31306                        141.07
145    145  642.37        444.77             399.25             122.35            9.8787       0.35236                        142.09
146    146  625.14        430.39             430.75             93.062            9.8805       0.33569                        146.31
147    147  634.11        442.28             404.16             93.14             9.8913       0.30828                        144.91
148    148  628.22        437.25             411.08             87.831            9.8685       0.30862                        144.53
149    149  627.95        431.54             410.42             104.33            9.8644       0.33417                        141.16
150    150  642.36        445.66             454.99             86.234            9.8848       0.32848                        151.67
151    151  619.11        428.62             495.38             58.92             9.8867       0.31362                        142.44
152    152  625.55        421.03             437.98             71.327            9.9017       0.30289                        143.05
153    153  625.31        434.93             408.11             95.26             9.8864       0.29331                        140.47
154    154  615.7         428.89             423.23             53.177            9.8867       0.31756                        144.23
155    155  605.86        415.27             451.33             65.549            9.8987       0.29469                        138.41
156    156  627.5         441.48             470.59             75.811            9.8716       0.36117                        139.78
157    157  637.34        440.53             428.19             110.47            9.8782       0.31023                        140.82
158    158  555.49        385.73             559.15             27.009            9.8666       0.33254                        138.44
159    159  620.69        431.2              421.73             64.189            9.8817       0.33717                        145
160    160  639.5         443.76             403.33             108.85            9.8994       0.30851                        138.13
161    161  628.15        424.7              425.18             90.565            9.8922       0.30405                        147.42
162    162  631.98        437.04             418.38             101.11            9.8796       0.32213                        140.97
163    163  632.05        438.24             424.11             80.783            9.8993       0.28863                        147.11
164    164  588.41        403.94             456.37             69.581            9.8855       0.32125                        143.42
165    165  610.25        417.97             415.84             69.998            9.8812       0.31653                        140.44
166    166  657.22        456.15             423.36             123.59            9.888        0.29322                        144.12
167    167  590.65        406.17             475.95             70.53             9.8964       0.31848                        141.4
168    168  664.67        459.57             380.08             125.49            9.8763       0.31039                        142.73
169    169  611.36        422.06             440.36             91.035            9.8623       0.34605                        137.09
170    170  661.71        453.55             374.17             111.84            9.8836       0.30563                        145.03
171    171  646.18        439.89             436.94             107.62            9.9042       0.26537                        141.91
172    172  627.9         430.13             405.48             63.632            9.8833       0.30096                        139.41
173    173  592.09        408.15             464.42             73.403            9.8851       0.31027                        136.97
174    174  599.56        413.27             429.9              77.343            9.8894       0.32649                        142.16
175    175  648.66        444.52             375.57             71.717            9.9032       0.29728                        135.1
176    176  619.16        436.12             418.75             83.804            9.8672       0.35239                        141.9
177    177  603.21        413.19             473.45             52.181            9.8941       0.31224                        140.54
178    178  654.17        448.74             376.59             94.086            9.8913       0.30885                        139.05
179    179  602.96        414.15             429.73             64.965            9.8763       0.3298                         136.65
180    180  637.54        448.55             406.23             103.77            9.8661       0.74665                        144.38
181    181  660.05        449.42             348.14             103.32            9.8999       0.2904                         135.36
182    182  631.63        431.07             397.02             97.662            9.8956       0.28887                        144.78
183    183  628.36        434.35             403.22             90.881            9.8963       0.30575                        140.65
184    184  608.03        412.95             425.93             56.566            9.8923       0.29431                        139.97
185    185  689.39        473.89             358.37             152.93            9.8967       0.2971                         142.48
186    186  595           404.98             454.2              69.092            9.8812       0.3102                         138.57
187    187  647.86        449.66             383.7              86.412            9.895        0.34401                        139.32
188    188  737.43        512.47             268.99             160.7             9.8958       0.31169                        138.22
189    189  615.32        429.51             417.29             78.454            9.8941       0.32476                        152.47
190    190  683.38        467.29             329.45             135.28            9.8887       0.30096                        140.94
191    191  677.61        467.96             341.01             143.93            9.8987       0.29819                        141.43
192    192  563.72        386                479.8              48.12             9.8701       0.37146                        141.44
193    193  595.5         408.25             471.1              72.472            9.8828       0.3316                         147.52
194    194  647.01        447.85             393.97             90.9              9.8903       0.30175                        140.01
195    195  656.11        457.5              367.4              94.215            9.8845       0.30771                        142.34
196    196  704.94        484.81             327.3              169.44            9.8945       0.29667                        146.13
197    197  659.84        451.67             356.46             104.93            9.8888       0.32001                        137.07
198    198  671.47        467.77             365.25             121.78            9.892        0.29391                        147.49
199    199  616.57        425.33             433.91             106.26            9.8925       0.30936                        144.81
200    200  613.58        428.61             442.91             73.806            9.8859       0.319                          145.67
====== ==== ============= ================== ================== ================= ============ ============================== ============

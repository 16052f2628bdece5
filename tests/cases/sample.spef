// Synthetic sample in the style of OpenRCX, written by tests/cases/make_sample_spef.py.
// Edit the script, not this file.
*SPEF "ieee 1481-1999"
*DESIGN "werom_sample"
*DATE "none"
*VENDOR "werom"
*PROGRAM "make_sample_spef.py"
*VERSION "1.0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP

*1 _100_
*2 _101_
*3 _102_
*4 _103_
*5 _104_
*6 _105_
*7 _106_
*8 in_a
*9 out_y
*10 _107_
*11 _300_
*12 _301_
*13 _302_
*14 _303_
*15 _304_
*16 _305_
*17 _306_
*18 _307_
*19 _308_
*20 _309_
*21 _310_
*22 _311_
*23 _312_
*24 _313_
*25 _314_
*26 _315_
*27 _316_
*28 _317_
*29 _318_
*30 _319_
*31 _320_
*32 _321_
*33 _322_
*34 _323_
*35 _324_
*36 _325_

*PORTS

*8 I *C 0.000 150.000
*9 O *C 1000.000 20.000

*D_NET *1 0.169792

*CONN
*I *11:Y O *C 20.000 50.000 *D sg13g2_inv_4
*I *12:A I *C 620.000 52.400 *D sg13g2_buf_8
*I *13:B I *C 870.000 47.600 *D sg13g2_nand2_1
*I *14:D I *C 1020.000 50.000 *D sg13g2_dfrbp_1

*CAP
1 *11:Y 9.9e-05
2 *1:1 0.000845
3 *1:2 9.9e-05
4 *1:3 0.00169
5 *1:4 0.00169
6 *1:5 0.00169
7 *1:6 0.00169
8 *1:7 0.00169
9 *1:8 0.00169
10 *1:9 0.00169
11 *1:10 0.00169
12 *1:11 0.00169
13 *1:12 0.00169
14 *1:13 0.00169
15 *1:14 0.00169
16 *1:15 0.00169
17 *1:16 0.00169
18 *1:17 0.00169
19 *1:18 0.00169
20 *1:19 0.00169
21 *1:20 0.00169
22 *1:21 0.00169
23 *1:22 0.00169
24 *1:23 0.00169
25 *1:24 0.00169
26 *1:25 0.00169
27 *1:26 0.00169
28 *1:27 0.00169
29 *1:28 0.00169
30 *1:29 0.00169
31 *1:30 0.00169
32 *1:31 0.00169
33 *1:32 0.00169
34 *1:33 0.00169
35 *1:34 0.00169
36 *1:35 0.00169
37 *1:36 0.00169
38 *1:37 0.00169
39 *1:38 0.00169
40 *1:39 0.00169
41 *1:40 0.00169
42 *1:41 0.00169
43 *1:42 0.00169
44 *1:43 0.00169
45 *1:44 0.00169
46 *1:45 0.00169
47 *1:46 0.00169
48 *1:47 0.00169
49 *1:48 0.00169
50 *1:49 0.00169
51 *1:50 0.00169
52 *1:51 0.00169
53 *1:52 0.00169
54 *1:53 0.00169
55 *1:54 0.00169
56 *1:55 0.00169
57 *1:56 0.00169
58 *1:57 0.00169
59 *1:58 0.00169
60 *1:59 0.00169
61 *1:60 0.00169
62 *1:61 0.00169
63 *1:62 0.00169
64 *1:63 0.00169
65 *1:64 0.00169
66 *1:65 0.00169
67 *1:66 0.00169
68 *1:67 0.00169
69 *1:68 0.00169
70 *1:69 0.00169
71 *1:70 0.00169
72 *1:71 0.00169
73 *1:72 0.00169
74 *1:73 0.00169
75 *1:74 0.00169
76 *1:75 0.00169
77 *1:76 0.00169
78 *1:77 0.00169
79 *1:78 0.00169
80 *1:79 0.00169
81 *1:80 0.00169
82 *1:81 0.00169
83 *1:82 0.00169
84 *1:83 0.00169
85 *1:84 0.00169
86 *1:85 0.00169
87 *1:86 0.00169
88 *1:87 0.00169
89 *1:88 0.00169
90 *1:89 0.00169
91 *1:90 0.00169
92 *1:91 0.00169
93 *1:92 0.00169
94 *1:93 0.00169
95 *1:94 0.00169
96 *1:95 0.00169
97 *1:96 0.00169
98 *1:97 0.00169
99 *1:98 0.00169
100 *1:99 0.00169
101 *1:100 0.00169
102 *1:101 0.00169
103 *1:102 0.000845
104 *12:A 9.9e-05
105 *1:103 9.9e-05
106 *13:B 9.9e-05
107 *1:104 9.9e-05
108 *14:D 9.9e-05
109 *1:105 9.9e-05

*RES
1 *1:1 *1:2 4.5
2 *1:2 *11:Y 1.008
3 *1:1 *1:3 4.4
4 *1:3 *1:4 4.4
5 *1:4 *1:5 4.4
6 *1:5 *1:6 4.4
7 *1:6 *1:7 4.4
8 *1:7 *1:8 4.4
9 *1:8 *1:9 4.4
10 *1:9 *1:10 4.4
11 *1:10 *1:11 4.4
12 *1:11 *1:12 4.4
13 *1:12 *1:13 4.4
14 *1:13 *1:14 4.4
15 *1:14 *1:15 4.4
16 *1:15 *1:16 4.4
17 *1:16 *1:17 4.4
18 *1:17 *1:18 4.4
19 *1:18 *1:19 4.4
20 *1:19 *1:20 4.4
21 *1:20 *1:21 4.4
22 *1:21 *1:22 4.4
23 *1:22 *1:23 4.4
24 *1:23 *1:24 4.4
25 *1:24 *1:25 4.4
26 *1:25 *1:26 4.4
27 *1:26 *1:27 4.4
28 *1:27 *1:28 4.4
29 *1:28 *1:29 4.4
30 *1:29 *1:30 4.4
31 *1:30 *1:31 4.4
32 *1:31 *1:32 4.4
33 *1:32 *1:33 4.4
34 *1:33 *1:34 4.4
35 *1:34 *1:35 4.4
36 *1:35 *1:36 4.4
37 *1:36 *1:37 4.4
38 *1:37 *1:38 4.4
39 *1:38 *1:39 4.4
40 *1:39 *1:40 4.4
41 *1:40 *1:41 4.4
42 *1:41 *1:42 4.4
43 *1:42 *1:43 4.4
44 *1:43 *1:44 4.4
45 *1:44 *1:45 4.4
46 *1:45 *1:46 4.4
47 *1:46 *1:47 4.4
48 *1:47 *1:48 4.4
49 *1:48 *1:49 4.4
50 *1:49 *1:50 4.4
51 *1:50 *1:51 4.4
52 *1:51 *1:52 4.4
53 *1:52 *1:53 4.4
54 *1:53 *1:54 4.4
55 *1:54 *1:55 4.4
56 *1:55 *1:56 4.4
57 *1:56 *1:57 4.4
58 *1:57 *1:58 4.4
59 *1:58 *1:59 4.4
60 *1:59 *1:60 4.4
61 *1:60 *1:61 4.4
62 *1:61 *1:62 4.4
63 *1:62 *1:63 4.4
64 *1:63 *1:64 4.4
65 *1:64 *1:65 4.4
66 *1:65 *1:66 4.4
67 *1:66 *1:67 4.4
68 *1:67 *1:68 4.4
69 *1:68 *1:69 4.4
70 *1:69 *1:70 4.4
71 *1:70 *1:71 4.4
72 *1:71 *1:72 4.4
73 *1:72 *1:73 4.4
74 *1:73 *1:74 4.4
75 *1:74 *1:75 4.4
76 *1:75 *1:76 4.4
77 *1:76 *1:77 4.4
78 *1:77 *1:78 4.4
79 *1:78 *1:79 4.4
80 *1:79 *1:80 4.4
81 *1:80 *1:81 4.4
82 *1:81 *1:82 4.4
83 *1:82 *1:83 4.4
84 *1:83 *1:84 4.4
85 *1:84 *1:85 4.4
86 *1:85 *1:86 4.4
87 *1:86 *1:87 4.4
88 *1:87 *1:88 4.4
89 *1:88 *1:89 4.4
90 *1:89 *1:90 4.4
91 *1:90 *1:91 4.4
92 *1:91 *1:92 4.4
93 *1:92 *1:93 4.4
94 *1:93 *1:94 4.4
95 *1:94 *1:95 4.4
96 *1:95 *1:96 4.4
97 *1:96 *1:97 4.4
98 *1:97 *1:98 4.4
99 *1:98 *1:99 4.4
100 *1:99 *1:100 4.4
101 *1:100 *1:101 4.4
102 *1:101 *1:102 4.4
103 *1:62 *1:103 4.5
104 *1:103 *12:A 1.008
105 *1:87 *1:104 4.5
106 *1:104 *13:B 1.008
107 *1:102 *1:105 4.5
108 *1:105 *14:D 1.008

*END

*D_NET *2 0.005466

*CONN
*I *15:Y O *C 40.000 120.000 *D sg13g2_inv_4
*I *16:A I *C 70.000 120.000 *D sg13g2_inv_1

*CAP
1 *15:Y 9.9e-05
2 *2:1 0.000211482
3 *2:2 9.9e-05
4 *2:3 0.000517254
5 *2:4 0.000529667
6 *2:5 0.000442716
7 *2:6 0.000525437
8 *2:7 0.000519927
9 *2:8 0.000478115
10 *2:9 0.000526884
11 *2:10 0.000497522
12 *2:11 0.000528218
13 *2:12 0.000292778
14 *16:A 9.9e-05
15 *2:13 9.9e-05

*RES
1 *2:1 *2:2 4.5
2 *2:2 *15:Y 1.008
3 *2:1 *2:3 1.10121
4 *2:3 *2:4 1.59219
5 *2:4 *2:5 1.16584
6 *2:5 *2:6 1.13943
7 *2:6 *2:7 1.59657
8 *2:7 *2:8 1.11074
9 *2:8 *2:9 1.37885
10 *2:9 *2:10 1.36468
11 *2:10 *2:11 1.22596
12 *2:11 *2:12 1.52452
13 *2:12 *2:13 4.5
14 *2:13 *16:A 1.008

*END

*D_NET *3 0.286382

*CONN
*I *17:X O *C 100.000 300.000 *D sg13g2_buf_8
*I *18:A I *C 1000.000 450.000 *D sg13g2_buf_2
*I *19:A I *C 1700.000 300.000 *D sg13g2_inv_4

*CAP
1 *17:X 9.9e-05
2 *3:1 0.000635947
3 *3:2 9.9e-05
4 *3:3 0.00118542
5 *3:4 0.00119329
6 *3:5 0.00121862
7 *3:6 0.0011493
8 *3:7 0.00121097
9 *3:8 0.0011888
10 *3:9 0.0011534
11 *3:10 0.00117621
12 *3:11 0.00125259
13 *3:12 0.00123419
14 *3:13 0.00124455
15 *3:14 0.00123761
16 *3:15 0.00119699
17 *3:16 0.00132118
18 *3:17 0.00133218
19 *3:18 0.00120421
20 *3:19 0.00124101
21 *3:20 0.00127952
22 *3:21 0.00124311
23 *3:22 0.00136936
24 *3:23 0.0014373
25 *3:24 0.00129252
26 *3:25 0.00121644
27 *3:26 0.001363
28 *3:27 0.00133472
29 *3:28 0.00126237
30 *3:29 0.00120808
31 *3:30 0.00123658
32 *3:31 0.00122264
33 *3:32 0.00113285
34 *3:33 0.00119832
35 *3:34 0.00116592
36 *3:35 0.00116542
37 *3:36 0.00121952
38 *3:37 0.00132244
39 *3:38 0.00128997
40 *3:39 0.00126305
41 *3:40 0.00127907
42 *3:41 0.00119822
43 *3:42 0.00116463
44 *3:43 0.00120412
45 *3:44 0.001355
46 *3:45 0.0013198
47 *3:46 0.00122071
48 *3:47 0.00117382
49 *3:48 0.00115348
50 *3:49 0.00117923
51 *3:50 0.00125559
52 *3:51 0.00134143
53 *3:52 0.00139141
54 *3:53 0.00132836
55 *3:54 0.00123915
56 *3:55 0.0012916
57 *3:56 0.00139151
58 *3:57 0.00130477
59 *3:58 0.00126853
60 *3:59 0.00140576
61 *3:60 0.00140693
62 *3:61 0.00129054
63 *3:62 0.00120093
64 *3:63 0.00121144
65 *3:64 0.0013104
66 *3:65 0.00125039
67 *3:66 0.00120102
68 *3:67 0.00132994
69 *3:68 0.00130571
70 *3:69 0.00130888
71 *3:70 0.0013402
72 *3:71 0.00125515
73 *3:72 0.00133156
74 *3:73 0.001352
75 *3:74 0.00120438
76 *3:75 0.00130257
77 *3:76 0.00138938
78 *3:77 0.00134694
79 *3:78 0.00125157
80 *3:79 0.00120945
81 *3:80 0.00134358
82 *3:81 0.00139856
83 *3:82 0.00139586
84 *3:83 0.00140907
85 *3:84 0.00126051
86 *3:85 0.00122404
87 *3:86 0.00126815
88 *3:87 0.0012827
89 *3:88 0.00132414
90 *3:89 0.00131347
91 *3:90 0.0013435
92 *3:91 0.00139383
93 *3:92 0.00136676
94 *3:93 0.00119666
95 *3:94 0.00122866
96 *3:95 0.00133895
97 *3:96 0.00133449
98 *3:97 0.00123833
99 *3:98 0.00129633
100 *3:99 0.0012795
101 *3:100 0.0011045
102 *3:101 0.00112481
103 *3:102 0.00128858
104 *3:103 0.00126339
105 *3:104 0.00121706
106 *3:105 0.00137646
107 *3:106 0.00142017
108 *3:107 0.00133717
109 *3:108 0.00132416
110 *3:109 0.00133578
111 *3:110 0.00123688
112 *3:111 0.00122245
113 *3:112 0.00131374
114 *3:113 0.00129525
115 *3:114 0.00201553
116 *3:115 0.00126673
117 *3:116 0.00128205
118 *3:117 0.00126957
119 *3:118 0.0011123
120 *3:119 0.00120651
121 *3:120 0.00128969
122 *3:121 0.0012414
123 *3:122 0.00119791
124 *3:123 0.00122516
125 *3:124 0.00133164
126 *3:125 0.00125417
127 *3:126 0.00128874
128 *3:127 0.00142223
129 *3:128 0.00135181
130 *3:129 0.00138007
131 *3:130 0.00132515
132 *3:131 0.00128444
133 *3:132 0.0013723
134 *3:133 0.00130232
135 *3:134 0.00125168
136 *3:135 0.00135358
137 *3:136 0.0013974
138 *3:137 0.00138537
139 *3:138 0.00136243
140 *3:139 0.001304
141 *3:140 0.00122729
142 *3:141 0.00117094
143 *3:142 0.00115814
144 *3:143 0.0012482
145 *3:144 0.00124699
146 *3:145 0.00117774
147 *3:146 0.00127843
148 *3:147 0.00126086
149 *3:148 0.00118205
150 *3:149 0.00129042
151 *3:150 0.00126687
152 *3:151 0.00119351
153 *3:152 0.00128972
154 *3:153 0.00134729
155 *3:154 0.00140043
156 *3:155 0.0013974
157 *3:156 0.00135259
158 *3:157 0.00134506
159 *3:158 0.00137462
160 *3:159 0.00134187
161 *3:160 0.00125399
162 *3:161 0.00116174
163 *3:162 0.00125639
164 *3:163 0.00135348
165 *3:164 0.00126399
166 *3:165 0.00133219
167 *3:166 0.00139929
168 *3:167 0.0013819
169 *3:168 0.0012785
170 *3:169 0.00120697
171 *3:170 0.00123171
172 *3:171 0.00125404
173 *3:172 0.00130244
174 *3:173 0.0013497
175 *3:174 0.00130095
176 *3:175 0.00130401
177 *3:176 0.00124091
178 *3:177 0.00114089
179 *3:178 0.00120523
180 *3:179 0.00129598
181 *3:180 0.00139524
182 *3:181 0.00138123
183 *3:182 0.00121534
184 *3:183 0.00118453
185 *3:184 0.00124624
186 *3:185 0.00125306
187 *3:186 0.00135502
188 *3:187 0.00130097
189 *3:188 0.00120457
190 *3:189 0.00126539
191 *3:190 0.00135029
192 *3:191 0.00129578
193 *3:192 0.00117734
194 *3:193 0.00124109
195 *3:194 0.00129861
196 *3:195 0.00136074
197 *3:196 0.00135899
198 *3:197 0.00120863
199 *3:198 0.00128734
200 *3:199 0.00141924
201 *3:200 0.00138705
202 *3:201 0.00135755
203 *3:202 0.00067507
204 *3:203 0.00158919
205 *3:204 0.00169379
206 *3:205 0.00156012
207 *3:206 0.00153426
208 *3:207 0.00155874
209 *3:208 0.00165058
210 *3:209 0.0017377
211 *3:210 0.00167739
212 *3:211 0.00171571
213 *3:212 0.00181599
214 *3:213 0.00188836
215 *3:214 0.00187203
216 *3:215 0.00185988
217 *3:216 0.00171014
218 *3:217 0.000765299
219 *18:A 9.9e-05
220 *3:218 9.9e-05
221 *19:A 9.9e-05
222 *3:219 9.9e-05
223 *3:3 *10:3 0.000279901
224 *3:4 *10:4 0.000292265
225 *3:5 *10:5 0.000254566
226 *3:6 *10:6 0.000253427
227 *3:7 *10:7 0.000271054
228 *3:8 *10:8 0.000271138
229 *3:9 *10:9 0.000295986
230 *3:10 *10:10 0.000255937
231 *3:11 *10:11 0.00027552
232 *3:12 *10:12 0.000297473
233 *3:13 *10:13 0.00028666
234 *3:14 *10:14 0.000295578
235 *3:15 *10:15 0.000291365
236 *3:16 *10:16 0.000298155
237 *3:17 *10:17 0.000264453
238 *3:18 *10:18 0.000254516

*RES
1 *3:1 *3:2 4.5
2 *3:2 *17:X 1.008
3 *3:1 *3:3 3.49771
4 *3:3 *3:4 3.02208
5 *3:4 *3:5 3.54101
6 *3:5 *3:6 3.16139
7 *3:6 *3:7 3.15974
8 *3:7 *3:8 3.5006
9 *3:8 *3:9 3.03778
10 *3:9 *3:10 3.30593
11 *3:10 *3:11 3.16323
12 *3:11 *3:12 3.72601
13 *3:12 *3:13 3.06204
14 *3:13 *3:14 3.78296
15 *3:14 *3:15 3.0239
16 *3:15 *3:16 3.55955
17 *3:16 *3:17 3.70692
18 *3:17 *3:18 3.62005
19 *3:18 *3:19 3.00309
20 *3:19 *3:20 3.82248
21 *3:20 *3:21 3.21489
22 *3:21 *3:22 3.62222
23 *3:22 *3:23 3.90924
24 *3:23 *3:24 3.99592
25 *3:24 *3:25 3.11293
26 *3:25 *3:26 3.57747
27 *3:26 *3:27 3.91904
28 *3:27 *3:28 3.4219
29 *3:28 *3:29 3.52116
30 *3:29 *3:30 3.1233
31 *3:30 *3:31 3.67791
32 *3:31 *3:32 3.04659
33 *3:32 *3:33 3.18406
34 *3:33 *3:34 3.40668
35 *3:34 *3:35 3.00588
36 *3:35 *3:36 3.40394
37 *3:36 *3:37 3.30343
38 *3:37 *3:38 3.96997
39 *3:38 *3:39 3.12485
40 *3:39 *3:40 3.8219
41 *3:40 *3:41 3.21297
42 *3:41 *3:42 3.37724
43 *3:42 *3:43 3.02822
44 *3:43 *3:44 3.59445
45 *3:44 *3:45 3.85803
46 *3:45 *3:46 3.40088
47 *3:46 *3:47 3.31304
48 *3:47 *3:48 3.14294
49 *3:48 *3:49 3.20121
50 *3:49 *3:50 3.28458
51 *3:50 *3:51 3.62118
52 *3:51 *3:52 3.7567
53 *3:52 *3:53 3.89603
54 *3:53 *3:54 3.40995
55 *3:54 *3:55 3.40539
56 *3:55 *3:56 3.69843
57 *3:56 *3:57 3.95489
58 *3:57 *3:58 3.22136
59 *3:58 *3:59 3.75556
60 *3:59 *3:60 3.97613
61 *3:60 *3:61 3.76199
62 *3:61 *3:62 3.336
63 *3:62 *3:63 3.2691
64 *3:63 *3:64 3.39381
65 *3:64 *3:65 3.81338
66 *3:65 *3:66 3.06375
67 *3:66 *3:67 3.54184
68 *3:67 *3:68 3.77284
69 *3:68 *3:69 3.40855
70 *3:69 *3:70 3.79028
71 *3:70 *3:71 3.58083
72 *3:71 *3:72 3.32251
73 *3:72 *3:73 4.0011
74 *3:73 *3:74 3.43491
75 *3:74 *3:75 3.18917
76 *3:75 *3:76 3.97498
77 *3:76 *3:77 3.66662
78 *3:77 *3:78 3.74155
79 *3:78 *3:79 3.14211
80 *3:79 *3:80 3.50989
81 *3:80 *3:81 3.87982
82 *3:81 *3:82 3.81226
83 *3:82 *3:83 3.86498
84 *3:83 *3:84 3.88491
85 *3:84 *3:85 3.0479
86 *3:85 *3:86 3.68432
87 *3:86 *3:87 3.29053
88 *3:87 *3:88 3.7643
89 *3:88 *3:89 3.51845
90 *3:89 *3:90 3.70563
91 *3:90 *3:91 3.68363
92 *3:91 *3:92 3.98245
93 *3:92 *3:93 3.53473
94 *3:93 *3:94 3.04687
95 *3:94 *3:95 3.71078
96 *3:95 *3:96 3.65343
97 *3:96 *3:97 3.68629
98 *3:97 *3:98 3.12454
99 *3:98 *3:99 4.00526
100 *3:99 *3:100 3.03196
101 *3:100 *3:101 3.04278
102 *3:101 *3:102 3.14365
103 *3:102 *3:103 3.94354
104 *3:103 *3:104 3.00513
105 *3:104 *3:105 3.68873
106 *3:105 *3:106 3.88178
107 *3:106 *3:107 3.92916
108 *3:107 *3:108 3.42528
109 *3:108 *3:109 3.8576
110 *3:109 *3:110 3.4892
111 *3:110 *3:111 3.31364
112 *3:111 *3:112 3.40982
113 *3:112 *3:113 3.81577
114 *3:113 *3:114 3.30812
115 *3:114 *3:115 3.81276
116 *3:115 *3:116 3.15425
117 *3:116 *3:117 3.89702
118 *3:117 *3:118 3.08562
119 *3:118 *3:119 3.032
120 *3:119 *3:120 3.60379
121 *3:120 *3:121 3.48949
122 *3:121 *3:122 3.33821
123 *3:122 *3:123 3.25027
124 *3:123 *3:124 3.48813
125 *3:124 *3:125 3.83591
126 *3:125 *3:126 3.06204
127 *3:126 *3:127 4.02602
128 *3:127 *3:128 3.79624
129 *3:128 *3:129 3.63874
130 *3:129 *3:130 3.95163
131 *3:130 *3:131 3.33667
132 *3:131 *3:132 3.72776
133 *3:132 *3:133 3.81987
134 *3:133 *3:134 3.34291
135 *3:134 *3:135 3.54134
136 *3:135 *3:136 3.90334
137 *3:136 *3:137 3.78236
138 *3:137 *3:138 3.8372
139 *3:138 *3:139 3.65616
140 *3:139 *3:140 3.51585
141 *3:140 *3:141 3.23423
142 *3:141 *3:142 3.20595
143 *3:142 *3:143 3.16381
144 *3:143 *3:144 3.7013
145 *3:144 *3:145 3.15715
146 *3:145 *3:146 3.3204
147 *3:146 *3:147 3.71094
148 *3:147 *3:148 3.22378
149 *3:148 *3:149 3.27751
150 *3:149 *3:150 3.81982
151 *3:150 *3:151 3.14796
152 *3:151 *3:152 3.41634
153 *3:152 *3:153 3.67712
154 *3:153 *3:154 3.73295
155 *3:154 *3:155 3.96941
156 *3:155 *3:156 3.7163
157 *3:156 *3:157 3.72296
158 *3:157 *3:158 3.67487
159 *3:158 *3:159 3.88554
160 *3:159 *3:160 3.49473
161 *3:160 *3:161 3.4022
162 *3:161 *3:162 2.98739
163 *3:162 *3:163 3.92276
164 *3:163 *3:164 3.52138
165 *3:164 *3:165 3.43055
166 *3:165 *3:166 3.89648
167 *3:166 *3:167 3.79963
168 *3:167 *3:168 3.8008
169 *3:168 *3:169 3.23097
170 *3:169 *3:170 3.40736
171 *3:170 *3:171 3.36705
172 *3:171 *3:172 3.53017
173 *3:172 *3:173 3.63323
174 *3:173 *3:174 3.79009
175 *3:174 *3:175 3.36511
176 *3:175 *3:176 3.80694
177 *3:176 *3:177 3.01804
178 *3:177 *3:178 3.25683
179 *3:178 *3:179 3.37192
180 *3:179 *3:180 3.75596
181 *3:180 *3:181 3.91786
182 *3:181 *3:182 3.6789
183 *3:182 *3:183 3.00546
184 *3:183 *3:184 3.50944
185 *3:184 *3:185 3.3449
186 *3:185 *3:186 3.54692
187 *3:186 *3:187 3.90571
188 *3:187 *3:188 3.24963
189 *3:188 *3:189 3.37553
190 *3:189 *3:190 3.58409
191 *3:190 *3:191 3.84248
192 *3:191 *3:192 3.28431
193 *3:192 *3:193 3.19106
194 *3:193 *3:194 3.63494
195 *3:194 *3:195 3.50742
196 *3:195 *3:196 3.97665
197 *3:196 *3:197 3.49781
198 *3:197 *3:198 3.14964
199 *3:198 *3:199 3.93071
200 *3:199 *3:200 3.8751
201 *3:200 *3:201 3.75365
202 *3:201 *3:202 3.71288
203 *3:114 *3:203 3.75341
204 *3:203 *3:204 4.52165
205 *3:204 *3:205 4.29809
206 *3:205 *3:206 3.82563
207 *3:206 *3:207 4.16343
208 *3:207 *3:208 3.95308
209 *3:208 *3:209 4.64165
210 *3:209 *3:210 4.40673
211 *3:210 *3:211 4.32762
212 *3:211 *3:212 4.60624
213 *3:212 *3:213 4.84978
214 *3:213 *3:214 4.98312
215 *3:214 *3:215 4.7647
216 *3:215 *3:216 4.91989
217 *3:216 *3:217 3.98499
218 *3:217 *3:218 4.5
219 *3:218 *18:A 1.008
220 *3:202 *3:219 4.5
221 *3:219 *19:A 1.008

*END

*D_NET *4 0.00053

*CONN
*I *20:X O *C 210.000 80.000 *D sg13g2_buf_1
*I *21:B I *C 212.500 80.000 *D sg13g2_nor2_1
*I *22:A1 I *C 213.900 76.200 *D sg13g2_a21oi_1

*CAP
1 *20:X 0.00021
2 *21:B 0.00014
3 *22:A1 0.00018

*END

*D_NET *5 0.0510051

*CONN
*I *23:Y O *C 300.000 200.000 *D sg13g2_inv_2
*I *24:A I *C 600.000 200.000 *D sg13g2_buf_1

*CAP
1 *23:Y 9.9e-05
2 *5:1 0.0006
3 *5:2 9.9e-05
4 *5:3 0.0012
5 *5:4 0.0012
6 *5:5 0.0012
7 *5:6 0.0012
8 *5:7 0.0012
9 *5:8 0.0012
10 *5:9 0.0012
11 *5:10 0.0012
12 *5:11 0.0012
13 *5:12 0.0012
14 *5:13 0.0012
15 *5:14 0.0012
16 *5:15 0.0012
17 *5:16 0.0012
18 *5:17 0.0012
19 *5:18 0.0012
20 *5:19 0.0012
21 *5:20 0.0012
22 *5:21 0.0012
23 *5:22 0.0012
24 *5:23 0.0012
25 *5:24 0.0012
26 *5:25 0.0012
27 *5:26 0.0012
28 *5:27 0.0012
29 *5:28 0.0012
30 *5:29 0.0012
31 *5:30 0.0012
32 *5:31 0.0012
33 *5:32 0.0006
34 *24:A 9.9e-05
35 *5:33 9.9e-05
36 *5:3 *6:3 0.000506208
37 *5:4 *6:4 0.000477547
38 *5:5 *6:5 0.000452863
39 *5:6 *6:6 0.000514483
40 *5:7 *6:7 0.000491539
41 *5:8 *6:8 0.000450032
42 *5:9 *6:9 0.000501078
43 *5:10 *6:10 0.000448207
44 *5:11 *6:11 0.000459075
45 *5:12 *6:12 0.000473736
46 *5:13 *6:13 0.00050793
47 *5:14 *6:14 0.00047732
48 *5:15 *6:15 0.000485478
49 *5:16 *6:16 0.000478022
50 *5:17 *6:17 0.000446804
51 *5:18 *6:18 0.000514277
52 *5:19 *6:19 0.000520879
53 *5:20 *6:20 0.000530279
54 *5:21 *6:21 0.000514884
55 *5:22 *6:22 0.000527461
56 *5:23 *6:23 0.000494775
57 *5:24 *6:24 0.000465885
58 *5:25 *6:25 0.000479374
59 *5:26 *6:26 0.000498782
60 *5:27 *6:27 0.000448931
61 *5:28 *6:28 0.000499086
62 *5:29 *6:29 0.000488153
63 *5:30 *6:30 0.000509989
64 *5:31 *6:31 0.000494894
65 *5:32 *6:32 0.000451094

*RES
1 *5:1 *5:2 4.5
2 *5:2 *23:Y 1.008
3 *5:1 *5:3 4.4
4 *5:3 *5:4 4.4
5 *5:4 *5:5 4.4
6 *5:5 *5:6 4.4
7 *5:6 *5:7 4.4
8 *5:7 *5:8 4.4
9 *5:8 *5:9 4.4
10 *5:9 *5:10 4.4
11 *5:10 *5:11 4.4
12 *5:11 *5:12 4.4
13 *5:12 *5:13 4.4
14 *5:13 *5:14 4.4
15 *5:14 *5:15 4.4
16 *5:15 *5:16 4.4
17 *5:16 *5:17 4.4
18 *5:17 *5:18 4.4
19 *5:18 *5:19 4.4
20 *5:19 *5:20 4.4
21 *5:20 *5:21 4.4
22 *5:21 *5:22 4.4
23 *5:22 *5:23 4.4
24 *5:23 *5:24 4.4
25 *5:24 *5:25 4.4
26 *5:25 *5:26 4.4
27 *5:26 *5:27 4.4
28 *5:27 *5:28 4.4
29 *5:28 *5:29 4.4
30 *5:29 *5:30 4.4
31 *5:30 *5:31 4.4
32 *5:31 *5:32 4.4
33 *5:32 *5:33 4.5
34 *5:33 *24:A 1.008

*END

*D_NET *6 0.0512031

*CONN
*I *25:X O *C 300.000 200.800 *D sg13g2_buf_4
*I *26:A I *C 600.000 200.800 *D sg13g2_inv_1
*I *27:A I *C 450.000 203.000 *D sg13g2_inv_1

*CAP
1 *25:X 9.9e-05
2 *6:1 0.0006
3 *6:2 9.9e-05
4 *6:3 0.0012
5 *6:4 0.0012
6 *6:5 0.0012
7 *6:6 0.0012
8 *6:7 0.0012
9 *6:8 0.0012
10 *6:9 0.0012
11 *6:10 0.0012
12 *6:11 0.0012
13 *6:12 0.0012
14 *6:13 0.0012
15 *6:14 0.0012
16 *6:15 0.0012
17 *6:16 0.0012
18 *6:17 0.0012
19 *6:18 0.0012
20 *6:19 0.0012
21 *6:20 0.0012
22 *6:21 0.0012
23 *6:22 0.0012
24 *6:23 0.0012
25 *6:24 0.0012
26 *6:25 0.0012
27 *6:26 0.0012
28 *6:27 0.0012
29 *6:28 0.0012
30 *6:29 0.0012
31 *6:30 0.0012
32 *6:31 0.0012
33 *6:32 0.0006
34 *26:A 9.9e-05
35 *6:33 9.9e-05
36 *27:A 9.9e-05
37 *6:34 9.9e-05
38 *6:3 *5:3 0.000506208
39 *6:4 *5:4 0.000477547
40 *6:5 *5:5 0.000452863
41 *6:6 *5:6 0.000514483
42 *6:7 *5:7 0.000491539
43 *6:8 *5:8 0.000450032
44 *6:9 *5:9 0.000501078
45 *6:10 *5:10 0.000448207
46 *6:11 *5:11 0.000459075
47 *6:12 *5:12 0.000473736
48 *6:13 *5:13 0.00050793
49 *6:14 *5:14 0.00047732
50 *6:15 *5:15 0.000485478
51 *6:16 *5:16 0.000478022
52 *6:17 *5:17 0.000446804
53 *6:18 *5:18 0.000514277
54 *6:19 *5:19 0.000520879
55 *6:20 *5:20 0.000530279
56 *6:21 *5:21 0.000514884
57 *6:22 *5:22 0.000527461
58 *6:23 *5:23 0.000494775
59 *6:24 *5:24 0.000465885
60 *6:25 *5:25 0.000479374
61 *6:26 *5:26 0.000498782
62 *6:27 *5:27 0.000448931
63 *6:28 *5:28 0.000499086
64 *6:29 *5:29 0.000488153
65 *6:30 *5:30 0.000509989
66 *6:31 *5:31 0.000494894
67 *6:32 *5:32 0.000451094

*RES
1 *6:1 *6:2 4.5
2 *6:2 *25:X 1.008
3 *6:1 *6:3 4.4
4 *6:3 *6:4 4.4
5 *6:4 *6:5 4.4
6 *6:5 *6:6 4.4
7 *6:6 *6:7 4.4
8 *6:7 *6:8 4.4
9 *6:8 *6:9 4.4
10 *6:9 *6:10 4.4
11 *6:10 *6:11 4.4
12 *6:11 *6:12 4.4
13 *6:12 *6:13 4.4
14 *6:13 *6:14 4.4
15 *6:14 *6:15 4.4
16 *6:15 *6:16 4.4
17 *6:16 *6:17 4.4
18 *6:17 *6:18 4.4
19 *6:18 *6:19 4.4
20 *6:19 *6:20 4.4
21 *6:20 *6:21 4.4
22 *6:21 *6:22 4.4
23 *6:22 *6:23 4.4
24 *6:23 *6:24 4.4
25 *6:24 *6:25 4.4
26 *6:25 *6:26 4.4
27 *6:26 *6:27 4.4
28 *6:27 *6:28 4.4
29 *6:28 *6:29 4.4
30 *6:29 *6:30 4.4
31 *6:30 *6:31 4.4
32 *6:31 *6:32 4.4
33 *6:32 *6:33 4.5
34 *6:33 *26:A 1.008
35 *6:17 *6:34 4.5
36 *6:34 *27:A 1.008

*END

*D_NET *7 0.09383

*CONN
*I *28:X O *C 500.000 500.000 *D sg13g2_buf_8
*I *29:CLK I *C 400.000 660.000 *D sg13g2_dfrbp_1
*I *30:CLK I *C 400.000 740.000 *D sg13g2_dfrbp_1
*I *31:CLK I *C 600.000 660.000 *D sg13g2_dfrbp_1
*I *32:CLK I *C 600.000 740.000 *D sg13g2_dfrbp_1

*CAP
1 *28:X 9.9e-05
2 *7:1 0.0008
3 *7:2 9.9e-05
4 *7:3 0.0016
5 *7:4 0.0016
6 *7:5 0.0016
7 *7:6 0.0016
8 *7:7 0.0016
9 *7:8 0.0016
10 *7:9 0.0016
11 *7:10 0.0016
12 *7:11 0.0016
13 *7:12 0.0016
14 *7:13 0.0016
15 *7:14 0.0016
16 *7:15 0.0016
17 *7:16 0.0016
18 *7:17 0.0016
19 *7:18 0.0016
20 *7:19 0.0016
21 *7:20 0.0016
22 *7:21 0.0016
23 *7:22 0.00249
24 *7:23 0.00169
25 *7:24 0.00169
26 *7:25 0.00169
27 *7:26 0.00169
28 *7:27 0.00169
29 *7:28 0.00169
30 *7:29 0.00169
31 *7:30 0.00169
32 *7:31 0.00169
33 *7:32 0.00172447
34 *7:33 0.000861894
35 *7:34 0.000813008
36 *7:35 0.000829893
37 *7:36 0.000846096
38 *7:37 0.000850126
39 *7:38 0.000822175
40 *7:39 0.000838086
41 *7:40 0.000436057
42 *29:CLK 9.9e-05
43 *7:41 9.9e-05
44 *7:42 0.000818372
45 *7:43 0.000833433
46 *7:44 0.000839934
47 *7:45 0.000849487
48 *7:46 0.000859957
49 *7:47 0.000843018
50 *7:48 0.000861738
51 *7:49 0.000437255
52 *30:CLK 9.9e-05
53 *7:50 9.9e-05
54 *7:51 0.00169
55 *7:52 0.00169
56 *7:53 0.00169
57 *7:54 0.00169
58 *7:55 0.00169
59 *7:56 0.00169
60 *7:57 0.00169
61 *7:58 0.00169
62 *7:59 0.00169
63 *7:60 0.00169698
64 *7:61 0.000868335
65 *7:62 0.000845494
66 *7:63 0.000784059
67 *7:64 0.000790479
68 *7:65 0.000854916
69 *7:66 0.000905548
70 *7:67 0.00087269
71 *7:68 0.000418211
72 *31:CLK 9.9e-05
73 *7:69 9.9e-05
74 *7:70 0.000851077
75 *7:71 0.000842631
76 *7:72 0.000843446
77 *7:73 0.000856295
78 *7:74 0.000863754
79 *7:75 0.000865974
80 *7:76 0.000821722
81 *7:77 0.00038339
82 *32:CLK 9.9e-05
83 *7:78 9.9e-05

*RES
1 *7:1 *7:2 4.5
2 *7:2 *28:X 1.008
3 *7:1 *7:3 4.4
4 *7:3 *7:4 4.4
5 *7:4 *7:5 4.4
6 *7:5 *7:6 4.4
7 *7:6 *7:7 4.4
8 *7:7 *7:8 4.4
9 *7:8 *7:9 4.4
10 *7:9 *7:10 4.4
11 *7:10 *7:11 4.4
12 *7:11 *7:12 4.4
13 *7:12 *7:13 4.4
14 *7:13 *7:14 4.4
15 *7:14 *7:15 4.4
16 *7:15 *7:16 4.4
17 *7:16 *7:17 4.4
18 *7:17 *7:18 4.4
19 *7:18 *7:19 4.4
20 *7:19 *7:20 4.4
21 *7:20 *7:21 4.4
22 *7:21 *7:22 4.4
23 *7:22 *7:23 4.4
24 *7:23 *7:24 4.4
25 *7:24 *7:25 4.4
26 *7:25 *7:26 4.4
27 *7:26 *7:27 4.4
28 *7:27 *7:28 4.4
29 *7:28 *7:29 4.4
30 *7:29 *7:30 4.4
31 *7:30 *7:31 4.4
32 *7:31 *7:32 4.4
33 *7:32 *7:33 2.40914
34 *7:33 *7:34 2.07883
35 *7:34 *7:35 2.15458
36 *7:35 *7:36 2.16676
37 *7:36 *7:37 2.23895
38 *7:37 *7:38 2.18774
39 *7:38 *7:39 2.09341
40 *7:39 *7:40 2.27059
41 *7:40 *7:41 4.5
42 *7:41 *29:CLK 1.008
43 *7:32 *7:42 2.17036
44 *7:42 *7:43 2.09099
45 *7:43 *7:44 2.24878
46 *7:44 *7:45 2.12483
47 *7:45 *7:46 2.29853
48 *7:46 *7:47 2.17935
49 *7:47 *7:48 2.21033
50 *7:48 *7:49 2.27683
51 *7:49 *7:50 4.5
52 *7:50 *30:CLK 1.008
53 *7:22 *7:51 4.4
54 *7:51 *7:52 4.4
55 *7:52 *7:53 4.4
56 *7:53 *7:54 4.4
57 *7:54 *7:55 4.4
58 *7:55 *7:56 4.4
59 *7:56 *7:57 4.4
60 *7:57 *7:58 4.4
61 *7:58 *7:59 4.4
62 *7:59 *7:60 4.4
63 *7:60 *7:61 2.18838
64 *7:61 *7:62 2.33313
65 *7:62 *7:63 2.06945
66 *7:63 *7:64 2.01323
67 *7:64 *7:65 2.10287
68 *7:65 *7:66 2.34876
69 *7:66 *7:67 2.36652
70 *7:67 *7:68 2.17767
71 *7:68 *7:69 4.5
72 *7:69 *31:CLK 1.008
73 *7:60 *7:70 2.24796
74 *7:70 *7:71 2.18368
75 *7:71 *7:72 2.20398
76 *7:72 *7:73 2.18793
77 *7:73 *7:74 2.27089
78 *7:74 *7:75 2.22677
79 *7:75 *7:76 2.28244
80 *7:76 *7:77 1.99635
81 *7:77 *7:78 4.5
82 *7:78 *32:CLK 1.008

*END

*D_NET *8 0.010338

*CONN
*P *8 I *C 0.000 150.000
*I *33:A I *C 60.000 150.000 *D sg13g2_inv_2

*CAP
1 *8 0.000365539
2 *8:1 0.000860817
3 *8:2 0.000921605
4 *8:3 0.000821544
5 *8:4 0.000780841
6 *8:5 0.000819015
7 *8:6 0.000824928
8 *8:7 0.000762696
9 *8:8 0.000881818
10 *8:9 0.0010316
11 *8:10 0.000920696
12 *8:11 0.000774333
13 *8:12 0.000374573
14 *33:A 9.9e-05
15 *8:13 9.9e-05

*RES
1 *8 *8:1 1.9034
2 *8:1 *8:2 2.57896
3 *8:2 *8:3 2.21993
4 *8:3 *8:4 2.05793
5 *8:4 *8:5 2.00799
6 *8:5 *8:6 2.25671
7 *8:6 *8:7 2.03878
8 *8:7 *8:8 1.93266
9 *8:8 *8:9 2.65906
10 *8:9 *8:10 2.71256
11 *8:10 *8:11 2.08159
12 *8:11 *8:12 1.95044
13 *8:12 *8:13 4.5
14 *8:13 *33:A 1.008

*END

*D_NET *9 0.019398

*CONN
*I *34:Y O *C 880.000 20.000 *D sg13g2_inv_4
*P *9 O *C 1000.000 20.000

*CAP
1 *34:Y 9.9e-05
2 *9:1 0.000548457
3 *9:2 9.9e-05
4 *9:3 0.00126068
5 *9:4 0.00129044
6 *9:5 0.0011209
7 *9:6 0.00111665
8 *9:7 0.00114085
9 *9:8 0.00131227
10 *9:9 0.00148397
11 *9:10 0.00147433
12 *9:11 0.00132249
13 *9:12 0.00130638
14 *9:13 0.00134694
15 *9:14 0.00125134
16 *9:15 0.00130584
17 *9:16 0.00130015
18 *9:17 0.000618329

*RES
1 *9:1 *9:2 4.5
2 *9:2 *34:Y 1.008
3 *9:1 *9:3 3.01651
4 *9:3 *9:4 3.91724
5 *9:4 *9:5 3.18016
6 *9:5 *9:6 2.98477
7 *9:6 *9:7 3.15678
8 *9:7 *9:8 3.1179
9 *9:8 *9:9 4.09956
10 *9:9 *9:10 4.06227
11 *9:10 *9:11 4.04653
12 *9:11 *9:12 3.22717
13 *9:12 *9:13 3.9579
14 *9:13 *9:14 3.45025
15 *9:14 *9:15 3.43212
16 *9:15 *9:16 3.75002
17 *9:16 *9:17 3.40081
18 *9:17 *9 4.5

*END

*D_NET *10 0.021474

*CONN
*I *35:Y O *C 100.000 301.200 *D sg13g2_a21oi_1
*I *36:A I *C 228.000 301.200 *D sg13g2_or2_1

*CAP
1 *35:Y 9.9e-05
2 *10:1 0.00055571
3 *10:2 9.9e-05
4 *10:3 0.00110092
5 *10:4 0.00109656
6 *10:5 0.00109606
7 *10:6 0.00101052
8 *10:7 0.000962369
9 *10:8 0.000996863
10 *10:9 0.00101875
11 *10:10 0.000985307
12 *10:11 0.00101077
13 *10:12 0.001045
14 *10:13 0.00104649
15 *10:14 0.00107898
16 *10:15 0.00104679
17 *10:16 0.00100576
18 *10:17 0.00103786
19 *10:18 0.000545306
20 *36:A 9.9e-05
21 *10:19 9.9e-05
22 *10:3 *3:3 0.000279901
23 *10:4 *3:4 0.000292265
24 *10:5 *3:5 0.000254566
25 *10:6 *3:6 0.000253427
26 *10:7 *3:7 0.000271054
27 *10:8 *3:8 0.000271138
28 *10:9 *3:9 0.000295986
29 *10:10 *3:10 0.000255937
30 *10:11 *3:11 0.00027552
31 *10:12 *3:12 0.000297473
32 *10:13 *3:13 0.00028666
33 *10:14 *3:14 0.000295578
34 *10:15 *3:15 0.000291365
35 *10:16 *3:16 0.000298155
36 *10:17 *3:17 0.000264453
37 *10:18 *3:18 0.000254516

*RES
1 *10:1 *10:2 4.5
2 *10:2 *35:Y 1.008
3 *10:1 *10:3 3.76173
4 *10:3 *10:4 3.69067
5 *10:4 *10:5 3.73219
6 *10:5 *10:6 3.68726
7 *10:6 *10:7 3.15315
8 *10:7 *10:8 3.36135
9 *10:8 *10:9 3.38665
10 *10:9 *10:10 3.50948
11 *10:10 *10:11 3.16029
12 *10:11 *10:12 3.68184
13 *10:12 *10:13 3.392
14 *10:13 *10:14 3.69196
15 *10:14 *10:15 3.61192
16 *10:15 *10:16 3.47403
17 *10:16 *10:17 3.33418
18 *10:17 *10:18 3.6913
19 *10:18 *10:19 4.5
20 *10:19 *36:A 1.008

*END

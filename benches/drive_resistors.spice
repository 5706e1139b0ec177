* register drive behind 1 kohm into each driver's D input
rdrive0 drive0 D0 1k
rdrive1 drive1 D1 1k
rdrive2 drive2 D2 1k
rdrive3 drive3 D3 1k
rdrive4 drive4 D4 1k
rdrive5 drive5 D5 1k
rdrive6 drive6 D6 1k
rdrive7 drive7 D7 1k
rdrive8 drive8 D8 1k
rdrive9 drive9 D9 1k
rdrive10 drive10 D10 1k
rdrive11 drive11 D11 1k
rdrive12 drive12 D12 1k
rdrive13 drive13 D13 1k
rdrive14 drive14 D14 1k
rdrive15 drive15 D15 1k
rdrive16 drive16 D16 1k
rdrive17 drive17 D17 1k
rdrive18 drive18 D18 1k
rdrive19 drive19 D19 1k
rdrive20 drive20 D20 1k
rdrive21 drive21 D21 1k
rdrive22 drive22 D22 1k
rdrive23 drive23 D23 1k
rdrive24 drive24 D24 1k
rdrive25 drive25 D25 1k
rdrive26 drive26 D26 1k
rdrive27 drive27 D27 1k
rdrive28 drive28 D28 1k
rdrive29 drive29 D29 1k
rdrive30 drive30 D30 1k
rdrive31 drive31 D31 1k
rdrive32 drive32 D32 1k
rdrive33 drive33 D33 1k
rdrive34 drive34 D34 1k
rdrive35 drive35 D35 1k
rdrive36 drive36 D36 1k
rdrive37 drive37 D37 1k
rdrive38 drive38 D38 1k
rdrive39 drive39 D39 1k
rdrive40 drive40 D40 1k
rdrive41 drive41 D41 1k
rdrive42 drive42 D42 1k
rdrive43 drive43 D43 1k
rdrive44 drive44 D44 1k
rdrive45 drive45 D45 1k
rdrive46 drive46 D46 1k
rdrive47 drive47 D47 1k
rdrive48 drive48 D48 1k
rdrive49 drive49 D49 1k
rdrive50 drive50 D50 1k
rdrive51 drive51 D51 1k
rdrive52 drive52 D52 1k
rdrive53 drive53 D53 1k
rdrive54 drive54 D54 1k
rdrive55 drive55 D55 1k
rdrive56 drive56 D56 1k
rdrive57 drive57 D57 1k
rdrive58 drive58 D58 1k
rdrive59 drive59 D59 1k
rdrive60 drive60 D60 1k
rdrive61 drive61 D61 1k
rdrive62 drive62 D62 1k
rdrive63 drive63 D63 1k
rdrive64 drive64 D64 1k
rdrive65 drive65 D65 1k

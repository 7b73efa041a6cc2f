(hazpod_rx
    (Description "Hazpod receiver from model_tt.json (tt), threshold codes 77, 57, 77, 57 and delay code 24, written by python -m lane.ami and not edited by hand")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.1"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True))
        (DC_Offset (Usage In) (Type Float) (Format Value 0.8431343712849999)
            (Description "Level (V) removed from the waveform, added back before the thresholds"))
    )
    (Model_Specific
        (Output (Usage In) (Type String) (Format List "Decision" "Preamp0" "Preamp1" "Preamp2" "Preamp3") (Default "Decision")
            (Description "The waveform returned, either the path that the DFE selects for the next decision or one preamp"))
        (Training (Usage In) (Type String) (Format List "Impulse" "Fixed") (Default "Impulse")
            (Description "Impulse trains the clock and the four thresholds in AMI_Init on the impulse response and DC_Offset, Fixed takes Clock_Edge and the Threshold values as given"))
        (Transfer_Reference (Usage In) (Type Float) (Format Table
            (0.60248760804 0.6968041701 0.78948526472 0.88155048321 0.97424655726 1.0665056273 1.1593097462))
            (Description "Thresholds (V) at which the preamp transfer was measured, in the order of the Transfer columns"))
        (Transfer (Usage In) (Type Float) (Format Table
            (-0.50003862325875 -0.64581113203 -0.70956825238 -0.73216597901 -0.73320789882 -0.7066449096829359 -0.64428827226 -0.56337764537)
            (-0.49003862325875003 -0.6455891009445452 -0.7091743343241834 -0.7312385238626832 -0.7307452733176176 -0.7005573663307251 -0.6352239813894207 -0.5540290837782063)
            (-0.48003862325875 -0.6453353273421536 -0.7087222921641388 -0.7302077240131041 -0.7279493983980694 -0.6940081953108058 -0.6258930655161871 -0.5447644109621391)
            (-0.47003862325875 -0.6450562104497816 -0.7082241239040964 -0.7290644744164549 -0.7248052847996616 -0.6870081422161642 -0.6163578513165113 -0.5356554668816651)
            (-0.46003862325875 -0.6447487432687858 -0.7076751628373917 -0.7277926035913478 -0.7212797904651408 -0.6795731362420079 -0.6066542251870167 -0.5267486925874757)
            (-0.45003862325875 -0.6444089707681332 -0.7070692707157795 -0.7263729897811976 -0.717342609743359 -0.6717237887179176 -0.5968206312795148 -0.5180916496401627)
            (-0.44003862325875004 -0.6440322257856179 -0.7063993251048678 -0.7247832063007124 -0.7129677168792308 -0.6634847557832565 -0.5868976993365003 -0.5095758362592627)
            (-0.43003862325875003 -0.6436129946333515 -0.7056570056245228 -0.722997264274528 -0.7081345416069038 -0.6548840574794289 -0.5769277128769746 -0.5015289118529705)
            (-0.42003862325875 -0.6431447376500354 -0.7047879620959343 -0.7209855198874845 -0.7028287498303696 -0.6459523745046964 -0.5669540154098668 -0.4938806565590246)
            (-0.41003862325875 -0.6426196669592563 -0.7038630059468844 -0.7187148164496878 -0.6970425696255976 -0.6367223510626452 -0.5570204441722372 -0.48666580390746783)
            (-0.40003862325875 -0.6420284724836928 -0.7028289429111066 -0.7161489214408313 -0.6907746711814065 -0.6272279336086952 -0.5471708392998625 -0.48017094451280035)
            (-0.39003862325875 -0.6413599841310523 -0.7016683602463994 -0.7132492856408242 -0.6840296631554911 -0.6175037682223131 -0.5374486258468926 -0.4739454758469355)
            (-0.38003862325875004 -0.6406007573453573 -0.7003603562776141 -0.709976099216003 -0.6768172972093872 -0.6075846637804204 -0.5278964262458723 -0.46824159837489593)
            (-0.37003862325875003 -0.6397345683480214 -0.6988796668336923 -0.706289553335068 -0.6691514764494044 -0.5975051098190127 -0.5185556381925351 -0.4630723474378353)
            (-0.36003862325875 -0.6387418059458567 -0.697195871887606 -0.7021511529106906 -0.6610491501227868 -0.5872988216132105 -0.5094659034365809 -0.45843746354544906)
            (-0.35003862325875 -0.63759875132275 -0.6952725873869006 -0.6975248871835529 -0.6525291516626179 -0.5769982726791876 -0.5005147868123654 -0.4543219673717473)
            (-0.34003862325875 -0.6361778603243526 -0.6930667036923844 -0.6923780638332528 -0.6436110103579553 -0.5666341666440086 -0.4920106308306614 -0.4506945701767637)
            (-0.33003862325875 -0.6346230407523281 -0.6905277497240893 -0.6866816512371723 -0.6343137402839958 -0.556234795430672 -0.48386787317801866 -0.44750691930234654)
            (-0.32003862325875 -0.632810177901862 -0.6875974735046344 -0.6804100398126891 -0.6246545891764874 -0.5458252272964369 -0.4761020515884841 -0.4446938520886948)
            (-0.31003862325875 -0.6306891221199595 -0.6842097241795346 -0.6735402063929486 -0.6146477142680596 -0.5354262658451573 -0.46872763398603645 -0.442174536933569)
            (-0.30003862325874997 -0.6282014552758306 -0.6802906898307366 -0.6660503267601211 -0.604302744661434 -0.525053122048224 -0.46194904600657355 -0.439771912464001)
            (-0.2900386232587501 -0.6252794533992875 -0.6757594875928681 -0.6579179224480137 -0.5936231913254987 -0.5147137471182773 -0.45534206591123116 -0.43762461116212414)
            (-0.28003862325875006 -0.6218458543654306 -0.6705290243021416 -0.6491176512600343 -0.582604681019041 -0.5044067919457047 -0.44907429835077656 -0.4353673951014719)
            (-0.27003862325875005 -0.6178141218200093 -0.6645069698100654 -0.6396188689963531 -0.5712330235886327 -0.49411919666269116 -0.4430882651751298 -0.4329501467279989)
            (-0.26003862325875005 -0.6130892573014404 -0.6575966397777263 -0.6293831184077636 -0.5594821812967602 -0.4838234829650807 -0.4372970959097952 -0.43022882557417463)
            (-0.25003862325875004 -0.6075691022133586 -0.6496976061461865 -0.6183617550989615 -0.5473123003213433 -0.47347493562261006 -0.4315816810288845 -0.42704599577854113)
            (-0.24003862325875003 -0.6011459427639059 -0.6407059575933111 -0.6064940061014501 -0.5346680914852311 -0.4630090242025572 -0.42578912161055743 -0.42323194827509747)
            (-0.23003862325875002 -0.5937081328018621 -0.6305143205175068 -0.5937058694544017 -0.521477999274014 -0.4523396240508415 -0.41973434469842485 -0.41860806183147203)
            (-0.22003862325875 -0.5851414439852276 -0.6190119908417445 -0.579910375225379 -0.5076547437398821 -0.44135880225133983 -0.41320595163284374 -0.4129934773043579)
            (-0.21003862325875 -0.5753299747165548 -0.6060857579520272 -0.5650097820960889 -0.493097891000591 -0.4299390484984797 -0.4059768617420627 -0.4062151665959538)
            (-0.20003862325875 -0.5641566984107714 -0.5916221337179701 -0.5489001980637586 -0.4776990109524153 -0.4179387108662726 -0.3978194137074084 -0.39812037294480784)
            (-0.19003862325874998 -0.5515040449953522 -0.5755116279545539 -0.5314788069020592 -0.46134962198026885 -0.4052109085788315 -0.3885233979587334 -0.3885893042328723)
            (-0.18003862325874997 -0.5372551898835447 -0.5576553546585102 -0.5126533305212881 -0.4439514784929809 -0.39161531782769216 -0.37791431523764574 -0.37754539459991704)
            (-0.17003862325874997 -0.5212968500550001 -0.5379736120721258 -0.4923526584712018 -0.42542795433168756 -0.37703117486734794 -0.36586848442046715 -0.36496079495058464)
            (-0.16003862325875007 -0.5035242388958756 -0.5164153045962739 -0.470536969121146 -0.4057346016369936 -0.36136906154087267 -0.3523219406908627 -0.3508559410461555)
            (-0.15003862325875006 -0.4838483460733569 -0.49296646031706465 -0.4472054520932742 -0.38486676794239216 -0.34457900365033356 -0.3372714717989149 -0.3352935737519296)
            (-0.14003862325875005 -0.46220493146736286 -0.46765596575569307 -0.4224001041673719 -0.36286262793674917 -0.32665327603229233 -0.3207681370014158 -0.3183688247355651)
            (-0.13003862325875004 -0.43856378324088285 -0.44055714483270914 -0.3962049375982414 -0.33980100815703873 -0.30762373275913807 -0.30290536427848475 -0.30019756128591946)
            (-0.12003862325875003 -0.41293624780785015 -0.41178479775454147 -0.3687409843569606 -0.31579455845804155 -0.28755482999079607 -0.28380458220599025 -0.28090509240227896)
            (-0.11003862325875002 -0.38537913079604924 -0.38148839348732566 -0.340158308997766 -0.2909797131158301 -0.26653427039887384 -0.2636012015509622 -0.26061680015172334)
            (-0.10003862325875001 -0.3559938607829202 -0.34984286613496507 -0.31062661100929334 -0.26550525138137676 -0.24466325071035291 -0.24243295396230408 -0.23945154658704748)
            (-0.09003862325875 -0.3249210125066204 -0.31703869632254833 -0.28032589624387716 -0.2395211486775208 -0.22204784897699736 -0.22043158471296045 -0.2175180311950565)
            (-0.08003862325875 -0.2923314038432797 -0.2832727213384182 -0.24943829263126532 -0.21316901452313233 -0.19879245318525832 -0.19771802319342793 -0.19491375784395573)
            (-0.07003862325874999 -0.25841559916908696 -0.24874062274352532 -0.2181415867599805 -0.18657495602925486 -0.1749955339659148 -0.17440056575729887 -0.17172596282569938)
            (-0.06003862325874998 -0.22337365245955176 -0.2136315118785393 -0.18660461767367717 -0.1598453019922699 -0.15074760960136258 -0.15057530686112744 -0.1480337494381534)
            (-0.05003862325874997 -0.18740646777259248 -0.1781246109938099 -0.15498435290002383 -0.13306527307069932 -0.126130971734914 -0.12632798411817314 -0.123910728639547)
            (-0.04003862325875007 -0.15070952082410038 -0.14238776076011583 -0.1234242979355338 -0.10630034459227104 -0.1012206197477962 -0.10173648724598088 -0.0994276205341241)
            (-0.030038623258750063 -0.11346910274684956 -0.10657735898241219 -0.09205383001636706 -0.0795997115840117 -0.07608585899328449 -0.07687344816595042 -0.07465446802399482)
            (-0.020038623258750055 -0.07586079672303464 -0.07083931153040211 -0.060988083774153254 -0.05300097965584718 -0.050792096906453685 -0.05180851096103918 -0.04966228542526757)
            (-0.010038623258750046 -0.038049984838312255 -0.03531062137150766 -0.03032806317782211 -0.026535308917528037 -0.025402614486117487 -0.026610199922782758 -0.02452426907980919)
            (-3.8623258750036804e-05 -0.0001931287569844689 -0.00012120818145205242 -0.00016095324340508269 -0.00023182640330286428 2.0145949123119888e-05 -0.00134698807065365 0.0006837152543658631)
            (0.009961376741249972 0.037559635880324536 0.034603983533234316 0.029439438211985778 0.02587857795843056 0.025413346734194292 0.023911762933437674 0.025882535908872895)
            (0.01996137674124998 0.07506185178331477 0.06874347353549559 0.05841178817566517 0.05176063830538982 0.05071303015567908 0.0490955329113407 0.05098954487928606)
            (0.02996137674124999 0.11216800037842488 0.10217750046514032 0.08670561019440136 0.0773728866663169 0.07585347320840236 0.0741323275893127 0.07591800890093724)
            (0.03996137674125 0.14873105533912026 0.13478717605708274 0.11427852932411645 0.1026666123469119 0.10076666022381371 0.09894863222876833 0.10057613237850586)
            (0.04996137674125001 0.18460007521314895 0.16645372009314524 0.14109248222009807 0.1275848559484283 0.1253815910090964 0.12346888903766513 0.12486522388742849)
            (0.059961376741250016 0.21961908136683275 0.19705900967208945 0.16710907666142966 0.1520619427545944 0.14962369037461393 0.1476151059972217 0.14867713125696347)
            (0.06996137674125003 0.2536260660536219 0.22648623345739047 0.19228485428519498 0.17602285352706967 0.17341387695199897 0.17130586308729837 0.17189031306412525)
            (0.07996137674125003 0.28645334167016184 0.2546215358460554 0.21656722330172326 0.19938286914805536 0.19666766367086794 0.1944550885201801 0.19436510779387914)
            (0.08996137674124993 0.31792916155149276 0.2813561830161975 0.23989184411978032 0.22204755848004795 0.21929433624154102 0.2169705709601015 0.2159390891329957)
            (0.09996137674124994 0.3478809900174698 0.3065891199216418 0.2621820213849175 0.24391342254652962 0.24119648825460432 0.23875245163692352 0.23642505905157893)
            (0.10996137674124995 0.3761407017429971 0.33022975106292757 0.2833504114857109 0.26486955746449453 0.26227026186807595 0.2596921031258558 0.2556162255379352)
            (0.11996137674124996 0.40255183042041975 0.3522009147310907 0.3033031280958764 0.2848006991473175 0.28240669437851784 0.27967202118793877 0.2733040609448457)
            (0.12996137674124997 0.42697866355675634 0.3724421998854021 0.321946098816944 0.3035919154833202 0.3014945536653836 0.298567579334549 0.28931082743880693)
            (0.13996137674124998 0.44931648367357785 0.39091380140617 0.3391932372239814 0.3211349870598867 0.3194249184547515 0.3162516237148315 0.30352879511033015)
            (0.14996137674124999 0.46950166277927496 0.4076008664732284 0.3549756193293131 0.3373361573678917 0.3360974896950925 0.33260271955821974 0.31594803284379697)
            (0.15996137674124988 0.4875198205338131 0.4225177757770826 0.36925044720294 0.3521244766499066 0.3514282066825383 0.34751712234357174 0.3266570363668515)
            (0.1699613767412499 0.5034101407566336 0.4357112861843221 0.3820082952588618 0.3654595239752349 0.3653572468773222 0.36092306627836024 0.33581698848586466)
            (0.1799613767412499 0.5172644336581557 0.4472612836758438 0.39327716289791975 0.3773370486226472 0.3778560621407282 0.3727940770740203 0.3436251201900743)
            (0.1899613767412499 0.5292206176567286 0.4572782637821221 0.4031223318716376 0.3877912072875238 0.38893195239713685 0.3831568653859867 0.3502830187938479)
            (0.19996137674124992 0.5394516219236546 0.4658974743233638 0.4116418923570874 0.39689266117956723 0.3986289737538293 0.3920903228393978 0.35597680421749095)
            (0.20996137674124993 0.5481517470375389 0.4732705714368797 0.41895878654461605 0.4047427052516123 0.4070247252800887 0.3997153611658374 0.36086828865801257)
            (0.21996137674124994 0.555522866951765 0.47955625038192706 0.42521094929651315 0.411464511650204 0.41422353098083176 0.4061789371114175 0.36509331308637377)
            (0.22996137674124995 0.5617624749552526 0.4849114019703505 0.43054134060323346 0.4171931331766303 0.4203473589873581 0.41163723148362835 0.36876374721774546)
            (0.23996137674124995 0.5670547559032145 0.48948396629496244 0.4350893537108158 0.4220659469861103 0.42552618834295947 0.41624197075877073 0.371970876465261)
            (0.24996137674124996 0.571564992420929 0.4934080533925006 0.43898445961355503 0.42621479534259155 0.42988936676506306 0.42013159803258265 0.3749716545101419)
            (0.25996137674124997 0.5754369590597275 0.49680133216875566 0.4423422945029615 0.42976044225888943 0.4335589628237357 0.4234270287353211 0.37742035329021745)
            (0.26996137674125 0.578792617496096 0.49976431210182515 0.4452629139244634 0.4328093721327008 0.4366454730502384 0.42623076071712596 0.37961119121757814)
            (0.27996137674125 0.5817333523221145 0.5023809835077848 0.44783069269075937 0.4354525626244648 0.4392457199420391 0.4286279907523279 0.3815659364589178)
            (0.28996137674125 0.5843420795705516 0.504720289332075 0.4501153046161705 0.4377656966546427 0.4414424699781428 0.4306886837772741 0.38331864986309666)
            (0.29996137674125 0.5866857212906137 0.5069400589947932 0.4522774876485093 0.4399340594093704 0.44330530763881476 0.43260050432886277 0.38489653078124914)
            (0.30996137674125 0.5889150096228447 0.5088606454716812 0.45413380702754325 0.4417365300835214 0.44502099255622773 0.4341186426520466 0.38632239999614404)
            (0.31996137674125 0.5908587728930429 0.5106432343496591 0.45584816465486755 0.44336252727028624 0.44634892828191347 0.4354562565225084 0.387615450078776)
            (0.32996137674125003 0.5926698424917346 0.5123152058220937 0.4574482612773046 0.4448404286467075 0.44749918511489806 0.43663168462740864 0.3887919181180999)
            (0.33996137674125004 0.5943738737894685 0.5138972355845264 0.45895467986456095 0.44619120405067686 0.44849378173086024 0.4376702787180685 0.3898656151853298)
            (0.34996137674125005 0.5959900136022759 0.5154050926060676 0.46038282081490955 0.4474301075788078 0.4493584174069981 0.4385922423117991 0.3908483494307865)
            (0.35996137674125006 0.5975327573373381 0.5168505923465078 0.46174386823837815 0.4485681208359405 0.4501137599656175 0.4394143033678023 0.3917502660138661)
            (0.36996137674125007 0.5990128473774551 0.5182423420503236 0.46304555517760165 0.44961323064892295 0.4507767877133127 0.4401503489729378 0.3925801216716358)
            (0.3799613767412501 0.6004379649810397 0.5195863157728647 0.4642927751465023 0.45057153612028006 0.4513614753714551 0.4408119700177984 0.39334550785723343)
            (0.3899613767412501 0.6018132577996359 0.5208862924318793 0.46548808564538807 0.45144814306550857 0.45187936718636396 0.4414088909860975 0.39405303304768563)
            (0.3999613767412499 0.6031417409420361 0.5221441907822442 0.4666321511923309 0.45224780819177834 0.45234003683764706 0.4419493121832844 0.3947084725576717)
            (0.4099613767412499 0.6044246089677043 0.5233603354730019 0.4677241715309639 0.4529753231613367 0.4527514570403378 0.4424401829640191 0.39531689230469064)
            (0.4199613767412499 0.6056614979206286 0.5245336910872327 0.4687623310164536 0.4536356692708851 0.45312029622863986 0.44288742087048183 0.3958827514699628)
            (0.4299613767412499 0.6068507385332954 0.5256621018022433 0.46974428514684646 0.45423400522778856 0.45345215694883584 0.4432960882126723 0.39640998827714546)
            (0.4399613767412499 0.6079896411339005 0.5267425726856908 0.47066766996146464 0.45477556110136486 0.4537517675096857 0.44367053486977065 0.3969020917926742)
            (0.4499613767412499 0.6090748445788821 0.5277716170676403 0.4715305871816879 0.4552655013307421 0.4540231363289259 0.4440145145077752 0.39736216240842276)
            (0.4599613767412499 0.6101027414734195 0.5287456723049058 0.4723319976919587 0.4557087978623997 0.45426967666439455 0.44433127943991535 0.3977929630185587)
            (0.46996137674124994 0.6110699586600337 0.5296615532116437 0.47307196190851575 0.45611013424570057 0.4544943075590602 0.4446236585923492 0.39819696240203867)
            (0.47996137674124995 0.6119738349044013 0.5305168808450031 0.47375169845966564 0.45647384500166804 0.45469953591900136 0.44489412172946674 0.398576372221032)
            (0.48996137674124995 0.6128128134418415 0.5313104094867904 0.4743734781044378 0.45680388674340644 0.45488738648 0.4451448327000862 0.39893317874613876)
            (0.49996137674124996 0.61281709182 0.5320421904663292 0.47437679418 0.4571038337015674 0.45488738648 0.4453776937568872 0.39893420891))
            (Description "Preamp static transfer, each row an input (V, pad less threshold) and the output (V) at each threshold"))
        (Preamp_Time_Constant (Usage In) (Type Float) (Format Value 6.321324499930655e-11)
            (Description "Preamp pole time constant (s)"))
        (Preamp_Delay (Usage In) (Type Float) (Format Value 1.0266622545643087e-11)
            (Description "Preamp delay after its pole (s)"))
        (Threshold_Even_High (Usage In) (Type Float) (Format Value 0.9104904090975)
            (Description "Threshold (V) of path 0, used by rck decisions after a one with Fixed training"))
        (Threshold_Even_Low (Usage In) (Type Float) (Format Value 0.7951917227525)
            (Description "Threshold (V) of path 1, used by rck decisions after a zero with Fixed training"))
        (Threshold_Odd_High (Usage In) (Type Float) (Format Value 0.9104904090975)
            (Description "Threshold (V) of path 2, used by rckb decisions after a one with Fixed training"))
        (Threshold_Odd_Low (Usage In) (Type Float) (Format Value 0.7951917227525)
            (Description "Threshold (V) of path 3, used by rckb decisions after a zero with Fixed training"))
        (Slicer_Offset (Usage In) (Type Float) (Format Value 0.0)
            (Description "Slicer input-referred offset added to each threshold (V)"))
        (Slicer_Aperture (Usage In) (Type Float) (Format Value 1.1825008392333982e-10)
            (Description "Width of the slicer aperture (s)"))
        (Slicer_Instant (Usage In) (Type Float) (Format Value -2.167792021691639e-11)
            (Description "Centre of the slicer aperture after the master's closing edge (s)"))
        (Clock_Edge (Usage In) (Type Float) (Format Value 9.383855038461536e-10)
            (Description "Closing edge of the first decision's master, an rckb decision, from the first sample (s), used with Fixed training"))
        (Trained_Clock_Edge (Usage Out) (Type Float) (Format Value 0.0)
            (Description "Clock_Edge found by Impulse training (s)"))
        (Trained_Threshold_High (Usage Out) (Type Float) (Format Value 0.0)
            (Description "Threshold after a one found by Impulse training, the same on both phases (V)"))
        (Trained_Threshold_Low (Usage Out) (Type Float) (Format Value 0.0)
            (Description "Threshold after a zero found by Impulse training, the same on both phases (V)"))
        (DFE_Tap (Usage Out) (Type Float) (Format Value 0.0)
            (Description "First post-cursor that the DFE takes out of the impulse response returned by AMI_Init (V)"))
        (Init_Gain (Usage Out) (Type Float) (Format Value 0.0)
            (Description "Preamp gain over the inner levels of the eye, used for the impulse response returned by AMI_Init"))
        (Half_Eye (Usage Out) (Type Float) (Format Value 0.0)
            (Description "Half the DFE eye at the pad that sets Init_Gain (V)"))
        (Decisions (Usage Out) (Type String) (Format Value "")
            (Description "Bits decided in the last AMI_GetWave call, oldest first"))
    )
)

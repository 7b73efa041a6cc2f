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
            (-0.50003862325875 -0.64581112988 -0.70956825013 -0.73216597672 -0.73320789652 -0.706644907422944 -0.6442882701 -0.56337764333)
            (-0.49003862325875003 -0.6455890987945452 -0.7091743320741835 -0.7312385215726832 -0.7307452710275294 -0.7005573640807331 -0.6352239792393878 -0.5540290817581485)
            (-0.48003862325875 -0.6453353252021025 -0.7087222899141388 -0.7302077217231041 -0.7279493960981576 -0.6940081930708137 -0.6258930633761541 -0.5447644089521103)
            (-0.47003862325875 -0.6450562083097816 -0.7082241216540963 -0.7290644721364016 -0.7248052825095735 -0.6870081399861643 -0.6163578491964453 -0.5356554648816363)
            (-0.46003862325875 -0.6447487411188368 -0.7076751605774263 -0.7277926013113477 -0.7212797881949645 -0.6795731340120237 -0.6066542230769838 -0.5267486906074179)
            (-0.45003862325875 -0.6444089686181332 -0.707069268465745 -0.7263729874912508 -0.7173426074634471 -0.6717237865079335 -0.5968206291794818 -0.5180916476701339)
            (-0.44003862325875004 -0.644032223645567 -0.7063993228548678 -0.7247832040206591 -0.7129677146091427 -0.6634847535932564 -0.5868976972564341 -0.509575834309205)
            (-0.43003862325875003 -0.6436129924933515 -0.7056570033944539 -0.7229972619945281 -0.7081345393369038 -0.6548840552894448 -0.5769277108169087 -0.5015289099129417)
            (-0.42003862325875 -0.6431447355100355 -0.7047879598460033 -0.7209855175975379 -0.7028287475801932 -0.6459523723347044 -0.5669540133698008 -0.4938806546289957)
            (-0.41003862325875 -0.6426196648192564 -0.7038630036968845 -0.7187148141696345 -0.6970425673855094 -0.6367223489026532 -0.5570204421422043 -0.4866658019974101)
            (-0.40003862325875 -0.6420284703536419 -0.7028289406611067 -0.7161489191707779 -0.6907746689513182 -0.6272279314587189 -0.5471708372798296 -0.4801709426127714)
            (-0.39003862325875 -0.6413599820110012 -0.7016683580163305 -0.7132492833708242 -0.684029660935403 -0.6175037661023212 -0.5374486238468266 -0.47394547395690667)
            (-0.38003862325875004 -0.6406007552154083 -0.7003603540476141 -0.7099760969658961 -0.6768172949794753 -0.6075846616704283 -0.5278964242658063 -0.4682415964948671)
            (-0.37003862325875003 -0.6397345662180215 -0.6988796646036923 -0.706289551085068 -0.6691514742392282 -0.5975051077190285 -0.5185556362324693 -0.46307234556780646)
            (-0.36003862325875 -0.6387418038258058 -0.6971958696476405 -0.7021511506706372 -0.6610491479326105 -0.5872988195332264 -0.509465901476581 -0.4584374616854202)
            (-0.35003862325875 -0.63759874920275 -0.6952725851668315 -0.6975248849534995 -0.6525291494825298 -0.5769982706192034 -0.5005147848722994 -0.4543219655117473)
            (-0.34003862325875 -0.6361778582043527 -0.6930667014823501 -0.6923780616032529 -0.643611008197779 -0.5666341646040245 -0.4920106289105954 -0.4506945683367059)
            (-0.33003862325875 -0.6346230386522261 -0.6905277475240548 -0.6866816490171188 -0.6343137381438196 -0.5562347934106799 -0.48386787127795267 -0.44750691746234655)
            (-0.32003862325875 -0.63281017582176 -0.6875974712946689 -0.6804100376125823 -0.6246545870463992 -0.5458252252864527 -0.47610204969845105 -0.44469385026863706)
            (-0.31003862325875 -0.6306891200399595 -0.6842097219994313 -0.6735402042128419 -0.6146477121677951 -0.535426263855181 -0.46872763211597046 -0.442174535113569)
            (-0.30003862325874997 -0.6282014532256776 -0.6802906876706677 -0.6660503245900676 -0.6043027425713458 -0.5250531200882398 -0.4619490441565075 -0.4397719106539721)
            (-0.2900386232587501 -0.6252794513492874 -0.6757594854428336 -0.657917920297907 -0.5936231892652342 -0.5147137451783012 -0.45534206407119815 -0.4376246093620953)
            (-0.28003862325875006 -0.6218458523452776 -0.6705290221720726 -0.6491176491299276 -0.5826046789887767 -0.5044067900357205 -0.44907429653071057 -0.4353673933214141)
            (-0.27003862325875005 -0.6178141198199072 -0.6645069677099622 -0.639618866896193 -0.5712330215784565 -0.494119194772715 -0.4430882633850308 -0.43295014495797)
            (-0.26003862325875005 -0.6130892553213384 -0.6575966376976573 -0.6293831163376035 -0.5594821793164958 -0.4838234811051045 -0.4372970941297622 -0.4302288238241169)
            (-0.25003862325875004 -0.6075691002831035 -0.6496976041060488 -0.618361753068748 -0.5473122983809906 -0.47347493379264183 -0.4315816792787855 -0.42704599404848337)
            (-0.24003862325875003 -0.6011459408637528 -0.6407059555931732 -0.6064940041112367 -0.5346680895749667 -0.46300902241258096 -0.4257891198904584 -0.423231946584982)
            (-0.23003862325875002 -0.593708130941658 -0.6305143185573691 -0.5937058675041883 -0.5214779974036615 -0.4523396222908732 -0.41973434300832585 -0.4186080601713854)
            (-0.22003862325875 -0.5851414421749724 -0.6190119889415379 -0.5799103733251123 -0.5076547419194413 -0.4413588005313874 -0.4132059499827117 -0.4129934756942135)
            (-0.21003862325875 -0.5753299729662487 -0.6060857561217861 -0.5650097802458222 -0.49309788923015024 -0.42993904683852724 -0.40597686014189777 -0.40621516503580946)
            (-0.20003862325875 -0.5641566967304144 -0.5916221319477634 -0.548900196283385 -0.47769900925179837 -0.4179387092663202 -0.39781941216721045 -0.39812037145460577)
            (-0.19003862325874998 -0.551504043384995 -0.5755116262642782 -0.5314788052016323 -0.46134962033974 -0.40521090703888707 -0.3885233964685684 -0.3885893028026991)
            (-0.18003862325874997 -0.5372551883630855 -0.5576553530582001 -0.5126533289008612 -0.44395147692236386 -0.3916153163577556 -0.3779143138273818 -0.377545393249686)
            (-0.17003862325874997 -0.521296848604643 -0.5379736105518501 -0.4923526569307749 -0.4254279528508943 -0.3770311734774194 -0.3658684830902032 -0.36496079368035367)
            (-0.16003862325875007 -0.5035242375453655 -0.5164153031759294 -0.47053696768061243 -0.4057346002362885 -0.3613690602409361 -0.35232193944059875 -0.3508559398658955)
            (-0.15003862325875006 -0.4838483448228468 -0.4929664590066856 -0.44720545075274065 -0.3848667666514226 -0.3445790024304129 -0.337271470648585 -0.3352935726616697)
            (-0.14003862325875005 -0.4622049303168527 -0.4676559645553141 -0.4224001029168917 -0.3628626267359559 -0.32665327491237167 -0.32076813594111886 -0.31836882374527636)
            (-0.13003862325875004 -0.4385637821903727 -0.44055714373236465 -0.3962049364576545 -0.33980100705615734 -0.3076237317392095 -0.3029053633081878 -0.30019756037568845)
            (-0.12003862325875003 -0.4129362468672889 -0.41178479676416246 -0.36874098332637373 -0.3157945574571601 -0.28755482906087537 -0.2838045813356603 -0.2809050915919902)
            (-0.11003862325875002 -0.3853791299555391 -0.38148839260694667 -0.3401583080672324 -0.29097971221494867 -0.26653426956895315 -0.2636012007706653 -0.26061679943146343)
            (-0.10003862325875001 -0.35599386004241 -0.34984286535462056 -0.3106266101887064 -0.26550525058049534 -0.24466324998041636 -0.24243295326204012 -0.23945154594681642)
            (-0.09003862325875 -0.3249210118561613 -0.3170386956422038 -0.2803258955233436 -0.23952114797663943 -0.22204784832706875 -0.22043158410266345 -0.2175180306348255)
            (-0.08003862325875 -0.29233140328282053 -0.2832727207481081 -0.2494382920007851 -0.21316901391233906 -0.19879245262532177 -0.197718022663164 -0.1949137573637247)
            (-0.07003862325874999 -0.25841559869862785 -0.24874062224321525 -0.21814158621950028 -0.1865749555084616 -0.1749955334859783 -0.1744005653170019 -0.17172596241549726)
            (-0.06003862325874998 -0.22337365205919468 -0.21363151145826367 -0.18660461721325028 -0.15984530156147667 -0.15074760920142607 -0.15057530648092946 -0.14803374908798014)
            (-0.05003862325874997 -0.18740646745218437 -0.1781246106535343 -0.15498435252954362 -0.13306527271008234 -0.12613097141496954 -0.1263279838179092 -0.12391072834937374)
            (-0.04003862325875007 -0.1507095205836923 -0.14238776048987467 -0.12342429764510693 -0.10630034431156592 -0.1012206194978446 -0.1017364870057829 -0.09942762031392197)
            (-0.030038623258750063 -0.11346910256654347 -0.106577358782171 -0.09205382979798288 -0.07959971137735947 -0.07608585880433527 -0.07687344798674912 -0.07465446786182733)
            (-0.020038623258750055 -0.07586079660372345 -0.07083931139816785 -0.060988083629758404 -0.053000979519230204 -0.05079209678150367 -0.05180851084283791 -0.04966228531810874)
            (-0.010038623258750046 -0.03804998477801126 -0.03531062130528026 -0.03032806310543793 -0.026535308849919868 -0.02540261442416668 -0.02661019986259138 -0.024524257968677906)
            (-3.8623258750036804e-05 -0.00019312875668124618 -0.00012123452001102514 -0.00016094706700646097 -0.0002318334492453153 2.0145949075277136e-05 -0.0013469880676649157 0.000683718493795147)
            (0.009961376741249972 0.03755963582063061 0.03460398337540599 0.02943943817449572 0.025878577830351815 0.025413346673145102 0.023911762879625095 0.025882540693332092)
            (0.01996137674124998 0.07506185166262597 0.06874347339973332 0.05841178931019811 0.05176062835230953 0.050713030032629884 0.04909553280052878 0.05098955771797361)
            (0.02996137674124999 0.11216800019872586 0.10217750025539526 0.08670560998464745 0.07737288637858708 0.07585347302335078 0.07413232742150078 0.07591800877654671)
            (0.03996137674125 0.14873105508947737 0.13478717576735838 0.11427852902455933 0.10266661207752008 0.1007666599737661 0.09894863200196301 0.10057613215867335)
            (0.04996137674125001 0.18460007489350605 0.1664537197333864 0.14109248186041823 0.12758485560904528 0.12538159069904087 0.12346888874787301 0.12486522360760174)
            (0.059961376741250016 0.2196190809572919 0.1970590092323651 0.1671090762119099 0.15206194234521136 0.14962368999455045 0.14761510564741964 0.14867713091713672)
            (0.06996137674125003 0.2536260655640301 0.226486232917735 0.19228485375562188 0.17602285303777482 0.17341387649195136 0.17130586266752934 0.17189031266429852)
            (0.07996137674125003 0.2864533410906209 0.2546215352163655 0.2165672226822035 0.1993828685787605 0.19666766315079653 0.1944550880304111 0.19436510733405238)
            (0.08996137674124993 0.3179291608720029 0.2813561822965076 0.2398918434202072 0.22204755783075306 0.21929433563148545 0.21697057040033246 0.21593908860319785)
            (0.09996137674124994 0.34788098922803096 0.3065891191019863 0.2621820205953977 0.24391342181723472 0.24119648757454085 0.23875245099718745 0.23642505844180992)
            (0.10996137674124995 0.37614070085350726 0.3302297501333065 0.2833504105962445 0.26486955664528783 0.2622702611080046 0.2596921024160867 0.25561622484816626)
            (0.11996137674124996 0.40255182942098094 0.3522009137014353 0.30330312711635665 0.28480069823811077 0.2824066935284464 0.2796720203982027 0.2733040601750768)
            (0.12996137674124997 0.4269786624373686 0.37244219874578105 0.3219460977474243 0.3035919144841135 0.30149455272531217 0.29856757845484605 0.2893108265990091)
            (0.13996137674124998 0.449316482444139 0.39091380017648003 0.3391932360644616 0.32113498597067996 0.3194249174246881 0.31625162275509544 0.3035287942005323)
            (0.14996137674124999 0.4695016614398361 0.4076008651435729 0.35497561808974 0.33733615619859675 0.3360974885850211 0.3326027185085167 0.31594803186399906)
            (0.15996137674124988 0.48751981908437425 0.4225177743673582 0.3692504458833668 0.35212447539069985 0.3514282054824749 0.3475171212138357 0.3266570353270248)
            (0.1699613767412499 0.5034101392071437 0.43571128469459774 0.3820082938493421 0.36545952263594006 0.3653572455972667 0.3609230650686242 0.335816987396009)
            (0.1799613767412499 0.5172644320285639 0.4472612821160849 0.3932771614282399 0.37733704721326417 0.3778560607906727 0.3727940757942513 0.3436251190502187)
            (0.1899613767412499 0.5292206159471368 0.45727826215236334 0.40312233034195777 0.38779120581805265 0.38893195097708133 0.3831568640362177 0.3502830176139634)
            (0.19996137674124992 0.5394516201539606 0.4658974726435361 0.4116418907674076 0.39689265965009607 0.3986289722637817 0.3920903214395628 0.3559768029976065)
            (0.20996137674124993 0.5481517452078449 0.47327056969708636 0.41895878490488286 0.4047427036621412 0.40702472373004905 0.3997153597060354 0.36086828741807025)
            (0.21996137674124994 0.5555228650720202 0.47955624861203044 0.4252109476167266 0.4114645100205565 0.41422352938080004 0.40617893560158247 0.36509331181646043)
            (0.22996137674124995 0.5617624730354567 0.48491140015052275 0.43054133889339347 0.4171931315069829 0.4203473573473263 0.41163722994372737 0.36876374592780325)
            (0.23996137674124995 0.5670547539533676 0.48948396445503134 0.4350893519610292 0.42206594527646285 0.42552618666293573 0.4162419691789027 0.3719708751553188)
            (0.24996137674124996 0.571564990441082 0.493408051522604 0.4389844578536084 0.4262147936127679 0.4298893650550472 0.42013159643264864 0.37497165318019965)
            (0.25996137674124997 0.5754369570598296 0.49680133027882456 0.4423422927230682 0.42976044050906576 0.4335589610937199 0.4234270271153871 0.3774203519502463)
            (0.26996137674125 0.578792615476198 0.49976431020185963 0.44526291212457014 0.43280937036287703 0.4366454713002226 0.42623075906722496 0.3796111898576359)
            (0.27996137674125 0.5817333502921657 0.5023809815978192 0.4478306908708661 0.4354525608445529 0.4392457181720312 0.4286279890923609 0.38156593508894665)
            (0.28996137674125 0.5843420775206536 0.5047202874121094 0.4501153027862239 0.43776569485481903 0.4414424681981348 0.4306886820973401 0.38331864849309666)
            (0.29996137674125 0.5866857192306648 0.5069400570648277 0.45227748580856264 0.4399340575994586 0.44330530584879885 0.43260050263889577 0.384896529401278)
            (0.30996137674125 0.5889150075528956 0.5088606435317158 0.45413380518754326 0.4417365282735214 0.4450209907462277 0.43411864095207964 0.3863223986061729)
            (0.31996137674125 0.5908587708130939 0.510643232409659 0.4558481628049209 0.4433625254503744 0.4463489264718976 0.4354562548125414 0.38761544866883374)
            (0.32996137674125003 0.5926698404117346 0.5123152038721281 0.4574482594273046 0.44484042681679564 0.44749918328490595 0.4366316829074417 0.38879191670809987)
            (0.33996137674125004 0.5943738716995194 0.5138972336245607 0.45895467799466766 0.446191202210765 0.4484937799108523 0.43767027698810146 0.3898656137653587)
            (0.34996137674125005 0.5959900115122758 0.5154050906460675 0.4603828189548562 0.44743010573880776 0.44935841557699013 0.4385922405817991 0.3908483480107865)
            (0.35996137674125006 0.5975327552373892 0.5168505903765422 0.46174386636843157 0.4485681189860286 0.45011375812561744 0.4394143016378023 0.3917502645938661)
            (0.36996137674125007 0.599012845287404 0.5182423400902892 0.463045553297655 0.4496132288088348 0.4507767858733127 0.44015034723297075 0.39258012024166467)
            (0.3799613767412501 0.6004379628810906 0.5195863138028992 0.46429277327644897 0.4505715342703682 0.4513614735314471 0.4408119682678314 0.3933455064272335)
            (0.3899613767412501 0.6018132556896869 0.5208862904618793 0.46548808376544143 0.4514481412155085 0.4518793653363719 0.44140888923609745 0.39405303160771454)
            (0.3999613767412499 0.603141738832036 0.5221441888022785 0.46663214931233093 0.4522478063318664 0.45234003499763914 0.44194931043328445 0.3947084711176717)
            (0.4099613767412499 0.6044246068577044 0.5233603335029675 0.4677241696509639 0.45297532130133666 0.45275145519033777 0.44244018120405215 0.39531689085471955)
            (0.4199613767412499 0.6056614958106287 0.5245336891072673 0.4687623291364536 0.453635667420797 0.45312029437864776 0.4428874191204489 0.3958827500199628)
            (0.4299613767412499 0.6068507364232955 0.5256620998222433 0.4697442832568998 0.45423400336787667 0.4534521551088279 0.44329608645270524 0.39640998682714546)
            (0.4399613767412499 0.6079896390239006 0.5267425706957253 0.4706676680814113 0.4547755592512767 0.45375176565968567 0.4436705331097706 0.3969020903327031)
            (0.4499613767412499 0.609074842468882 0.527771615087606 0.47153058529174124 0.4552654994609184 0.4540231344789259 0.4440145127378081 0.39736216095839383)
            (0.4599613767412499 0.6101027393534705 0.5287456703149404 0.4723319958019587 0.45570879600231157 0.45426967481439456 0.44433127766991537 0.39779296155858757)
            (0.46996137674124994 0.6110699565400336 0.5296615512216437 0.47307196001851576 0.4561101323857006 0.4544943057090602 0.4446236568223492 0.39819696094203866)
            (0.47996137674124995 0.6119738327844012 0.5305168788550031 0.47375169656966565 0.4564738431317562 0.45469953406899344 0.4448941199594667 0.398576370761032)
            (0.48996137674124995 0.6128128113218415 0.5313104074967905 0.4743734762144378 0.45680388487340645 0.45488738462 0.4451448309300862 0.39893317727616767)
            (0.49996137674124996 0.6128170897 0.5320421884763291 0.47437679229 0.4571038318414792 0.45488738462 0.44537769198688715 0.39893420744))
            (Description "Preamp static transfer, each row an input (V, pad less threshold) and the output (V) at each threshold"))
        (Preamp_Time_Constant (Usage In) (Type Float) (Format Value 6.254418751744633e-11)
            (Description "Preamp pole time constant (s)"))
        (Preamp_Delay (Usage In) (Type Float) (Format Value 2.0877766781559714e-12)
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
        (Slicer_Aperture (Usage In) (Type Float) (Format Value 1.2025012969970705e-10)
            (Description "Width of the slicer aperture (s)"))
        (Slicer_Instant (Usage In) (Type Float) (Format Value -1.8135584094216032e-11)
            (Description "Centre of the slicer aperture after the master's closing edge (s)"))
        (Clock_Edge (Usage In) (Type Float) (Format Value 9.366479557692306e-10)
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

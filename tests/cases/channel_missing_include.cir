channel bench
.include missing_channel.sp
vsource source 0 dc 0 ac 1
rsource source v_near 45
xchannel v_near v_far a_near a_far b_near b_far channel
.ac lin 3 0 1g
.control
run
wrdata channel_missing.txt v(v_far)
.endc
.end

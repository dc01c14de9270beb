* two-pole loop broken by Tian's probe: gm into a parallel RC at drive, then a buffered RC low-pass back to gm's input
gloop drive 0 filtered 0 1m
rload drive 0 100k
cload drive 0 10p
vprobe loaded drive dc 0 ac 1
iprobe 0 loaded dc 0 ac 0
rsense loaded 0 2k
cinput loaded 0 1p
efollow follow 0 loaded 0 1
rfilter follow filtered 1k
cfilter filtered 0 10p

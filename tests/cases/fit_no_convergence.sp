* Node with no operating point
* The current source drives node a above 1 V only while node a sits below 1 V.
B1 0 a i = v(a) < 1 ? 2m : 0
R1 a 0 1k
V1 b 0 1
R2 b 0 1k

.control
dc V1 0 1 0.5
wrdata nc.txt v(a)
.endc
.end

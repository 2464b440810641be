NIPPER-BIAS line core responses for the model fit
.include dut.sp

* STIMULI
* Input in series between the level generator and the follower, a test
* current into the line, one into the level generator's output and one
* out of x, which is reached by its name inside the follower.
Vstim in lvf dc 0 ac 0
Itest 0 line dc 0 ac 0
Ilevel 0 lvf dc 0 ac 0
Ix xdut.xfollower.x 0 dc 0

* LOAD ALONE
* A copy of the line load on a source at the line's level gives its own
* admittance, which the model leaves to the real load.
Vcopy copy 0 dc 0 ac 0
Xcopy copy 0 line_load

.option method=gear reltol=1e-4
.control
op
let iref = i(v.xload.vout1)
let vline = v(line)
let vx = v(xdut.xfollower.x)
let vin = v(in)
echo "iref $&iref" > point.txt
echo "lvf $&v(lvf)" >> point.txt
echo "in $&vin" >> point.txt
echo "line $&vline" >> point.txt
echo "x $&vx" >> point.txt
alter @Vcopy[dc] = $&vline

* RESPONSES
* Plots ac1 to ac4: input, line, level generator, load alone.
alter @Vstim[acmag] = 1
ac dec 20 1k 1g
alter @Vstim[acmag] = 0
alter @Itest[acmag] = 1
ac dec 20 1k 1g
alter @Itest[acmag] = 0
alter @Ilevel[acmag] = 1
ac dec 20 1k 1g
alter @Ilevel[acmag] = 0
alter @Vcopy[acmag] = 1
ac dec 20 1k 1g
foreach run ac1 ac2 ac3
    setplot $run
    let lvf_re = real(v(lvf))
    let lvf_im = imag(v(lvf))
    let in_re = real(v(in))
    let in_im = imag(v(in))
    let line_re = real(v(line))
    let line_im = imag(v(line))
    let x_re = real(v(xdut.xfollower.x))
    let x_im = imag(v(xdut.xfollower.x))
    wrdata {$run}.dat lvf_re lvf_im in_re in_im line_re line_im x_re x_im
end
setplot ac4
let copy_re = real(i(Vcopy))
let copy_im = imag(i(Vcopy))
wrdata ac4.dat copy_re copy_im

* DC LIMITS
* Current pulled out of the line until the feedback device is off, and out
* of x until the follower is off.
dc Itest 0 -10u -20n
let line = v(line)
wrdata sink.dat line
dc Ix 0 10u 20n
let line = v(line)
wrdata follower.dat line
.endc
.end

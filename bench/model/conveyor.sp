Model conveyor: current copy from X to Z and the mirror's pole
.include spice/conveyor.spice

* SUPPLY AND REFERENCE
Vdda vdda 0 {vdd}
Biref vdda iref i = 5u*(temper+273.15)/300.15

* Y SERVO
* Holds X at 0.4 V at DC, as the drain loop does, and leaves Y still at every AC point.
Bservo y_servo 0 v = 0.9 + 1.2/(1 + exp(-2000*(0.4 - v(x))))
Rservo y_servo y 1g
Cservo y 0 1
.nodeset v(y)=1.4

* DEVICE UNDER TEST
* Z into a source at the middle of its swing. The cascoded mirror's output resistance makes
* the copy independent of Z's voltage to far better than the model needs.
Xconveyor y x z iref vdda 0 conveyor
Ipixel x 0 dc 1.5u ac 1
Vz z 0 0.6

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* COPY
dc ipixel 0.5u 12u 0.25u
let z = i(vz)
wrdata conveyor_copy.txt z

* MIRROR POLE
* At the bottom and the top of the window, from the -3 dB point of the Z current.
foreach current 1.5u 10u
  alter ipixel dc = $current
  ac dec 40 10k 200meg
  let response = mag(i(vz))/mag(i(vz)[0])
  meas ac corner when response=0.7071 fall=1
  let tau_ns = 1e9/(2*pi*corner)
  echo mirror_tau_ns_$current = $&tau_ns
end
.endc
.end

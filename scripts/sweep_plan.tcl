# benches of the sweep: bench, and the --at sweeps of its runs at each corner
set sweep_plan {
    loop   {iph=30n,10u vcol=0.5,2.5}
    fvf    {iph=8n,10u}
    direct {vcol=0.5,2.5}
    pwm    {}
}

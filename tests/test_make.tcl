# ------------------------------------------------------------------------------
# test_make.tcl    tool and kit checks of the Makefile
# ------------------------------------------------------------------------------

test make_missing_tool {
    lassign [run make -s -C $::root tools PATH=/usr/bin:/bin] code output
    expect {$code != 0}
    expect {[string match "*missing tool: magic*" $output]} $output
}

test make_missing_pdk_root {
    lassign [run make -s -C $::root tools PDK_ROOT=] code output
    expect {$code != 0}
    expect {[string match "*PDK_ROOT is not set*" $output]} $output
}

test make_wrong_kit {
    lassign [run make -s -C $::root tools PDK=nokit] code output
    expect {$code != 0}
    expect {[string match "*no nokit under PDK_ROOT*" $output]} $output
}

test make_tools_present {
    lassign [run make -s -C $::root tools] code output
    expect {$code == 0} $output
}
